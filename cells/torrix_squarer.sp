* Torrix current squarer
.subckt torrix_squarer vdd vss in out iref

* reference stack, V_B at iref is two gate-source drops at I0
* The top devices (mn3, mn2) are 0.7 times as wide as the bottom ones because their sources sit one
* gate-source drop above vss, and the narrower top device offsets the body effect in the loop.
Xmn3 iref iref mid vss sg13_lv_nmos w=2.8u l=4u ng=2 as=0.952p ad=0.476p ps=6.96u pd=3.48u $ top of the reference loop, body effect
Xmn4 mid mid vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0 = 2.5 uA, W/L 1 keeps the loop near square law

* signal loop, i_ob through mn2 and i_ob + i_ib through mn1
Xmn2 vdd iref in vss sg13_lv_nmos w=2.8u l=4u ng=2 as=0.952p ad=0.476p ps=6.96u pd=3.48u $ drain at vdd keeps it saturated at 1.08 V
Xmn1 in in vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ matches mn4

* input pedestal, 2.5 I0 from the reference diode
Xmped in mid vss vss sg13_lv_nmos w=10u l=4u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u $ I0 + I_h, the DC of the two summed input copies

* output mirror, i_ob + i_ib
Xmout out in vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ copy of mn1

* wire loads
Cw1 iref vss 3f
Cw2 mid vss 2f
Cw3 in vss 4f
.ends torrix_squarer
