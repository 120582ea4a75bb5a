* Torrix damping transconductor
.subckt torrix_gm vdd vss inp inn outp outn ibias

* bias reference
* 10 uA diode, 1 uA a 1u/2u finger as in the integrator
xmd0 ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=10 as=1.9p ad=1.7p ps=13.8u pd=11.4u
* 2 uA to the load diode
xmnf pf ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.53p ad=0.38p ps=4.9u pd=2.38u
* 1 uA to the cascode bias diode
xmnc pc ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load diode
xmpf pf pf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.53p ad=0.38p ps=4.9u pd=2.38u
* cascode gate, same diode as in the integrator
xmpc pc pc vdd vdd sg13_lv_pmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, 13 of the integrator's 25 fingers
xm1p cp inp xp vss sg13_lv_nmos w=20.8u l=0.5u ng=13 as=4.192p ad=4.192p ps=27.64u pd=27.64u
xm1n cn inn xn vss sg13_lv_nmos w=20.8u l=0.5u ng=13 as=4.192p ad=4.192p ps=27.64u pd=27.64u
* self-cascode tops, 13 of 25 fingers
xm2p outn inp cp vss sg13_lv_nmos w=41.6u l=1u ng=13 as=8.384p ad=8.384p ps=50.04u pd=50.04u
xm2n outp inn cn vss sg13_lv_nmos w=41.6u l=1u ng=13 as=8.384p ad=8.384p ps=50.04u pd=50.04u

* split degeneration, 25/13 of the integrator's
xrd1 xp d1 vss rppd w=1u l=7.25u b=0
xrd2 d1 d2 vss rppd w=1u l=7.25u b=0
xrd3 d2 d3 vss rppd w=1u l=7.25u b=0
xrd4 d3 d4 vss rppd w=1u l=7.25u b=0
xrd5 d4 d5 vss rppd w=1u l=7.25u b=0
xrd6 d5 d6 vss rppd w=1u l=7.25u b=0
xrd7 d6 d7 vss rppd w=1u l=7.25u b=0
xrd8 d7 xn vss rppd w=1u l=7.25u b=0

* tails, 12 uA a side
* Current sources keep the current into the x4 node independent of the x4 common mode.
xmtp xp ibias vss vss sg13_lv_nmos w=12u l=2u ng=12 as=2.21p ad=2.04p ps=17.7u pd=15.8u
xmtn xn ibias vss vss sg13_lv_nmos w=12u l=2u ng=12 as=2.21p ad=2.04p ps=17.7u pd=15.8u

* loads, 10 uA, under the tail so the cell always sinks and INT4's CMFB supplies the rest
xm3p sp pf vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10 as=1.87p ad=1.7p ps=14.74u pd=12.4u
xm3n sn pf vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10 as=1.87p ad=1.7p ps=14.74u pd=12.4u
* load cascodes
xm4p outp pc sp vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=1.9p ps=14.2u pd=11.9u
xm4n outn pc sn vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=1.9p ps=14.2u pd=11.9u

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
