* Torrix integrator
.subckt torrix_integrator vdd vss inp inn outp outn prp prn rst vcm ibias wcap=10.15u lleak=400u

* bias reference
* 10 uA diode, 1 uA a 1u/2u finger
xmd0 ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=10 as=1.9p ad=1.7p ps=13.8u pd=11.4u
* 1 uA to the cascode bias diode
xmnc pc ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode gate, a narrow diode leaves about 0.2 V across the loads
xmpc pc pc vdd vdd sg13_lv_pmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair
* The bottom device is narrow and sits near the edge of saturation, so the wide top device
* cascodes it. Equal W/L in both left the pair at 38 dB.
xm1p cp inp xp vss sg13_lv_nmos w=7u l=0.5u ng=5 as=1.4p ad=1.4p ps=9.8u pd=9.8u
xm1n cn inn xn vss sg13_lv_nmos w=7u l=0.5u ng=5 as=1.4p ad=1.4p ps=9.8u pd=9.8u
* self-cascode tops, W/L 114 for a low gate-source voltage
* A top of twice the width and length gains 4 dB but loads the previous integrator with about 0.3 pF more.
xm2p outn inp cp vss sg13_lv_nmos w=80u l=0.7u ng=16 as=15.2p ad=15.2p ps=93u pd=93u
xm2n outp inn cn vss sg13_lv_nmos w=80u l=0.7u ng=16 as=15.2p ad=15.2p ps=93u pd=93u

* split degeneration between the sources, sets Gm = 80 uS with the pair
xrd1 xp d1 vss rppd w=1u l=4.7u b=0
xrd2 d1 d2 vss rppd w=1u l=4.7u b=0
xrd3 d2 d3 vss rppd w=1u l=4.7u b=0
xrd4 d3 xn vss rppd w=1u l=4.7u b=0

* leak resistor across the outputs
* Same rppd as the degeneration, so the leak follows the ratio of the two over the corners.
* lleak sets each of the eight segments, and the x4 instance takes a longer one because the
* damping cell, multiplier and hold DAC add their own output conductance there.
* The pair's own output conductance still sets about 0.005 of the 0.012 at 27 C, so the leak is
* only partly a resistor ratio.
xrl1 outp l1 vss rppd w=0.5u l={lleak} b=0
xrl2 l1 l2 vss rppd w=0.5u l={lleak} b=0
xrl3 l2 l3 vss rppd w=0.5u l={lleak} b=0
xrl4 l3 l4 vss rppd w=0.5u l={lleak} b=0
xrl5 l4 l5 vss rppd w=0.5u l={lleak} b=0
xrl6 l5 l6 vss rppd w=0.5u l={lleak} b=0
xrl7 l6 l7 vss rppd w=0.5u l={lleak} b=0
xrl8 l7 outn vss rppd w=0.5u l={lleak} b=0

* tails, 18 uA a side
* Current sources keep the output common mode independent of the input common mode.
xmtp xp ibias vss vss sg13_lv_nmos w=18u l=2u ng=18 as=3.42p ad=3.06p ps=25.2u pd=21.6u
xmtn xn ibias vss vss sg13_lv_nmos w=18u l=2u ng=18 as=3.42p ad=3.06p ps=25.2u pd=21.6u

* loads, 14.4x the CMFB diode, they carry the whole tail current
* Short, because their gates set the second pole of the CMFB loop.
xm3p sp cmd vdd vdd sg13_lv_pmos w=14.4u l=0.5u ng=12 as=2.88p ad=2.88p ps=21.6u pd=21.6u
xm3n sn cmd vdd vdd sg13_lv_pmos w=14.4u l=0.5u ng=12 as=2.88p ad=2.88p ps=21.6u pd=21.6u
* load cascodes
xm4p outp pc sp vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xm4n outn pc sn vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* common-mode feedback
* two pairs compare each output with vcm, the vcm halves feed the diode
xmcpo cmx outp ta vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcpr cmd vcm ta vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcno cmx outn tb vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcnr cmd vcm tb vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1.25 uA tails, 1.25 uA in the diode at balance
xmta ta ibias vss vss sg13_lv_nmos w=1.25u l=2u ng=1 as=0.42p ad=0.42p ps=3.18u pd=3.18u
xmtb tb ibias vss vss sg13_lv_nmos w=1.25u l=2u ng=1 as=0.42p ad=0.42p ps=3.18u pd=3.18u
* diode of the loads
xmcd cmd cmd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The output halves get a matching diode so both halves of each pair see the same
* drain voltage. Drains at vdd shifted the output common mode by about 30 mV (DIBL).
xmcx cmx cmx vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integration capacitor, two anti-parallel halves of side wcap
* wcap is set by instance so that every integrator reaches the same unity-gain frequency
* with its own load.
* A series rppd of about 2 kOhm in each half puts a zero near the non-dominant poles and
* cancels their lag at the unity-gain frequency.
xc1 outp ca cap_cmim w={wcap} l={wcap}
xrc1 ca outn vss rppd w=1u l=7u b=0
xc2 outn cb cap_cmim w={wcap} l={wcap}
xrc2 cb outp vss rppd w=1u l=7u b=0
* common-mode load, 0.54 pF a side
* It keeps the CMFB crossing well below the pole of the load mirror.
xccp outp vss cap_cmim w=19u l=19u
xccn outn vss cap_cmim w=19u l=19u

* reset switches
* Each transconductor keeps driving Gm times its held input, up to 5 uA, into the held node, so the
* switches must be near 200 Ohm at mid-rail to hold the preset within a few millivolts.
xmip rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsnp outp rst prp vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=1.7p ps=16.04u pd=13.4u
xmspp outp rstb prp vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=4.08p ad=3.74p ps=32.08u pd=29.4u
xmsnn outn rst prn vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=1.7p ps=16.04u pd=13.4u
xmspn outn rstb prn vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=4.08p ad=3.74p ps=32.08u pd=29.4u

* wire loads
cwop outp vss 10f
cwon outn vss 10f
cwxp xp vss 5f
cwxn xn vss 5f
cwsp sp vss 3f
cwsn sn vss 3f
cwcm cmd vss 3f
cwcx cmx vss 2f
cwpc pc vss 3f
cwta ta vss 2f
cwtb tb vss 2f
cwca ca vss 2f
cwcb cb vss 2f
cwl l4 vss 5f
.ends torrix_integrator
