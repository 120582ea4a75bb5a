* Torrix current squarer
.subckt torrix_squarer vdd vss in out iref

* reference stack at I0/2, V_B at iref is two gate-source drops at the density of I0
* Every device uses 0.5 um fingers of L = 1 um, so the narrow-width and halo shifts are common to the loop.
Xmn3 iref iref mid vss sg13_lv_nmos w=1u l=1u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u $ top of the reference loop, 2.5 uA
Xmn4 mid mid vss vss sg13_lv_nmos w=1u l=1u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u $ half of mn1, so I0 = 5 uA costs 2.5 uA here

* signal loop, i_ob through mn2 and i_ob + i_ib through mn1
* mn2 is 0.75 of the width that matches the density of mn3, which trims i_ob at zero input to I0. Its drain
* sits at vdd while mn3 has its drain at iref, and the higher drain voltage raises the current of a short device.
Xmn2 vdd iref in vss sg13_lv_nmos w=1.5u l=1u ng=3 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ trimmed for i_ob(0) = I0, squarer error below 3.3 % at the three corners
Xmn1 in in vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u $ W/L = 2 keeps the loop near square law at 5 uA

* input pedestal, 2.25 I0 from the reference diode
Xmped in mid vss vss sg13_lv_nmos w=4.5u l=1u ng=9 as=0.85p ad=0.85p ps=8.4u pd=8.4u $ I_T + I_h = 11.25 uA, the DC of the two summed input copies

* output mirror, 2 (i_ob + i_ib)
Xmout out in vss vss sg13_lv_nmos w=4u l=1u ng=8 as=0.85p ad=0.68p ps=8.4u pd=6.72u $ gain 2 halves the gain needed after the sum nodes

* wire loads
Cw1 iref vss 3f
Cw2 mid vss 2f
Cw3 in vss 4f
.ends torrix_squarer
