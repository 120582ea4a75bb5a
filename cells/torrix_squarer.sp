* Torrix current squarer
.subckt torrix_squarer vdd vss in out iref

* reference stack at I0/2, V_B at iref is two gate-source drops at the density of I0
* Every loop device uses fingers of L = 1.4 um and about 0.7 um width, so the narrow-width and halo shifts are
* common to the loop.
* The area is twice that of the first cut, which cuts the spread of I0 at the sum nodes by 1.4.
Xmn3 iref iref mid vss sg13_lv_nmos w=1.4u l=1.4u ng=2 as=0.476p ad=0.238p ps=4.16u pd=2.08u $ top of the reference loop, 2.5 uA
Xmn4 mid mid vss vss sg13_lv_nmos w=1.4u l=1.4u ng=2 as=0.476p ad=0.238p ps=4.16u pd=2.08u $ half of mn1, so I0 = 5 uA costs 2.5 uA here

* signal loop, i_ob through mn2 and i_ob + i_ib through mn1
* mn2 is 0.875 of the width that matches the density of mn3, which sets i_ob at zero input to I0 within 4 %
* over the corners. Its drain sits at vdd while mn3 has its drain at iref, and the higher drain voltage raises
* the current of a short device.
Xmn2 vdd iref in vss sg13_lv_nmos w=2.45u l=1.4u ng=3 as=0.555p ad=0.555p ps=4.63u pd=4.63u $ fingers of 0.82 um, the nearest width to I0 at zero input
Xmn1 in in vss vss sg13_lv_nmos w=2.8u l=1.4u ng=4 as=0.714p ad=0.476p ps=6.24u pd=4.16u $ W/L = 2 keeps the loop near square law at 5 uA

* input pedestal, 2.25 I0 from the reference diode
Xmped in mid vss vss sg13_lv_nmos w=6.3u l=1.4u ng=9 as=1.19p ad=1.19p ps=10.8u pd=10.8u $ I_T + I_h = 11.25 uA, the DC of the two summed input copies

* output mirror, 2 (i_ob + i_ib), cascoded from the reference stack
* The sum node sits 0.57 to 0.91 V above ground over the corners, against 0.2 to 0.5 V on mn1. The cascode
* gate at iref, two gate-source drops up, holds the drain of mout at that of mn1 at zero input and within
* 0.11 V of it across the input range, so the copy keeps the square law wherever the sum node sits.
Xmout cas in vss vss sg13_lv_nmos w=5.6u l=1.4u ng=8 as=1.19p ad=0.952p ps=10.8u pd=8.64u $ gain 2 halves the gain needed after the sum nodes
Xmcas out iref cas vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ wide for a gate-source drop near mn2's, short for a small load on the sum node

* wire loads
Cw1 iref vss 3f
Cw2 mid vss 2f
Cw3 in vss 4f
Cw4 cas vss 2f
.ends torrix_squarer
