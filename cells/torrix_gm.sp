* Torrix damping transconductor
.subckt torrix_gm vdd vss inp inn outp outn ibias

* bias reference
* 10 uA diode, 1 uA a 1u/2u finger as in the integrator
xmd0 ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=10 as=1.9p ad=1.7p ps=13.8u pd=11.4u
* 1 uA to the load diode
xmnf pf ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 uA to the cascode bias diode
xmnc pc ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load diode
xmpf pf pf vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode gate, half the integrator's current in a diode twice as long
xmpc pc pc vdd vdd sg13_lv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, a self-cascode like the integrator's
* The bottom device is four times the width of the scaled integrator device, because a narrow one
* left 60 % of 1/Gm in the devices and a2 off by 30 % between the corners.
xm1p cp inp xp vss sg13_lv_nmos w=10u l=0.5u ng=4 as=2p ad=2p ps=13u pd=13u
xm1n cn inn xn vss sg13_lv_nmos w=10u l=0.5u ng=4 as=2p ad=2p ps=13u pd=13u
* Wide tops halve the output conductance that the cell adds to the x4 leak. In torrix_core each
* top has its gate and drain on the same x4 node, so its gate-drain capacitance loads nothing.
xm2p outn inp cp vss sg13_lv_nmos w=116u l=1u ng=24 as=20.9p ad=20.9p ps=130u pd=130u
xm2n outp inn cn vss sg13_lv_nmos w=116u l=1u ng=24 as=20.9p ad=20.9p ps=130u pd=130u

* split degeneration, sets a2 = 0.52 against the integrator's Gm
xrd1 xp d1 vss rppd w=1u l=4.1u b=0
xrd2 d1 d2 vss rppd w=1u l=4.1u b=0
xrd3 d2 d3 vss rppd w=1u l=4.1u b=0
xrd4 d3 d4 vss rppd w=1u l=4.1u b=0
xrd5 d4 d5 vss rppd w=1u l=4.1u b=0
xrd6 d5 d6 vss rppd w=1u l=4.1u b=0
xrd7 d6 d7 vss rppd w=1u l=4.1u b=0
xrd8 d7 xn vss rppd w=1u l=4.1u b=0

* tails, about 6.1 uA a side
* Current sources keep the current into the x4 node independent of the x4 common mode.
xmtp xp ibias vss vss sg13_lv_nmos w=5.8u l=2u ng=5 as=1.1p ad=0.99p ps=8.1u pd=7u
xmtn xn ibias vss vss sg13_lv_nmos w=5.8u l=2u ng=5 as=1.1p ad=0.99p ps=8.1u pd=7u

* loads, 5x the load diode, under the tail so the cell always sinks and the CMFB of INT4 supplies the rest
xm3p sp pf vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1p ad=1p ps=7.8u pd=7.8u
xm3n sn pf vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1p ad=1p ps=7.8u pd=7.8u
* load cascodes
xm4p outp pc sp vdd sg13_lv_pmos w=6u l=0.5u ng=3 as=1.3p ad=1.1p ps=8.6u pd=7.2u
xm4n outn pc sn vdd sg13_lv_pmos w=6u l=0.5u ng=3 as=1.3p ad=1.1p ps=8.6u pd=7.2u

* wire loads
cwop outp vss 10f
cwon outn vss 10f
cwxp xp vss 4f
cwxn xn vss 4f
cwsp sp vss 3f
cwsn sn vss 3f
cwpc pc vss 3f
cwpf pf vss 3f
.ends torrix_gm
