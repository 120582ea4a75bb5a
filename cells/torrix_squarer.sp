* Torrix current squarer
.subckt torrix_squarer vdd vss in out iref

* reference stack at I0/2, V_B at iref is two gate-source drops at the density of I0
* Every device uses 0.7 um fingers of L = 1.4 um, so the narrow-width and halo shifts are common to the loop.
* The area is twice that of the first cut, which cuts the spread of I0 at the sum nodes by 1.4.
Xmn3 iref iref mid vss sg13_lv_nmos w=1.4u l=1.4u ng=2 as=0.476p ad=0.238p ps=4.16u pd=2.08u $ top of the reference loop, 2.5 uA
Xmn4 mid mid vss vss sg13_lv_nmos w=1.4u l=1.4u ng=2 as=0.476p ad=0.238p ps=4.16u pd=2.08u $ half of mn1, so I0 = 5 uA costs 2.5 uA here

* signal loop, i_ob through mn2 and i_ob + i_ib through mn1
* mn2 is 0.75 of the width that matches the density of mn3, which trims i_ob at zero input to I0. Its drain
* sits at vdd while mn3 has its drain at iref, and the higher drain voltage raises the current of a short device.
Xmn2 vdd iref in vss sg13_lv_nmos w=2.1u l=1.4u ng=3 as=0.476p ad=0.476p ps=4.16u pd=4.16u $ trimmed for i_ob(0) = I0, squarer error below 3.3 % at the three corners
Xmn1 in in vss vss sg13_lv_nmos w=2.8u l=1.4u ng=4 as=0.714p ad=0.476p ps=6.24u pd=4.16u $ W/L = 2 keeps the loop near square law at 5 uA

* input pedestal, 2.25 I0 from the reference diode
Xmped in mid vss vss sg13_lv_nmos w=6.3u l=1.4u ng=9 as=1.19p ad=1.19p ps=10.8u pd=10.8u $ I_T + I_h = 11.25 uA, the DC of the two summed input copies

* output mirror, 2 (i_ob + i_ib)
Xmout out in vss vss sg13_lv_nmos w=5.6u l=1.4u ng=8 as=1.19p ad=0.952p ps=10.8u pd=8.64u $ gain 2 halves the gain needed after the sum nodes

* wire loads
Cw1 iref vss 3f
Cw2 mid vss 2f
Cw3 in vss 4f
.ends torrix_squarer
