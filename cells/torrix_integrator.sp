* Torrix integrator
.subckt torrix_integrator vdd vss inp inn outp outn prp prn rst vcm ibias

* bias reference
* 10 uA diode, 1 uA a 1u/2u finger
xmd0 ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=10 as=1.9p ad=1.7p ps=13.8u pd=11.4u
* 1 uA to the cascode bias diode
xmnc pc ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode gate, a narrow diode leaves about 0.15 V across the loads
xmpc pc pc vdd vdd sg13_lv_pmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair
* 25 fingers of 1.6 um, 0.92 uA a finger, close to the common-mode reference
xm1p cp inp xp vss sg13_lv_nmos w=40u l=0.5u ng=25 as=7.84p ad=7.84p ps=51.4u pd=51.4u
xm1n cn inn xn vss sg13_lv_nmos w=40u l=0.5u ng=25 as=7.84p ad=7.84p ps=51.4u pd=51.4u
* self-cascode tops
xm2p outn inp cp vss sg13_lv_nmos w=80u l=1u ng=25 as=15.68p ad=15.68p ps=93u pd=93u
xm2n outp inn cn vss sg13_lv_nmos w=80u l=1u ng=25 as=15.68p ad=15.68p ps=93u pd=93u

* split degeneration between the sources
xrd1 xp d1 vss rppd w=1u l=7.57u b=0
xrd2 d1 d2 vss rppd w=1u l=7.57u b=0
xrd3 d2 d3 vss rppd w=1u l=7.57u b=0
xrd4 d3 xn vss rppd w=1u l=7.57u b=0

* tails, 23 uA a side
* Current sources keep the output common mode independent of the input common mode.
xmtp xp ibias vss vss sg13_lv_nmos w=23u l=2u ng=23 as=4.34p ad=3.91p ps=35.68u pd=30.86u
xmtn xn ibias vss vss sg13_lv_nmos w=23u l=2u ng=23 as=4.34p ad=3.91p ps=35.68u pd=30.86u

* loads, 9.2x the CMFB diode, they carry the whole tail current
xm3p sp cmd vdd vdd sg13_lv_pmos w=9.2u l=0.5u ng=10 as=1.89p ad=1.89p ps=14.2u pd=14.2u
xm3n sn cmd vdd vdd sg13_lv_pmos w=9.2u l=0.5u ng=10 as=1.89p ad=1.89p ps=14.2u pd=14.2u
* load cascodes
xm4p outp pc sp vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xm4n outn pc sn vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* common-mode feedback
* two pairs compare each output with vcm, the vcm halves feed the diode
xmcpo cmx outp ta vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcpr cmd vcm ta vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcno cmx outn tb vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcnr cmd vcm tb vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2.5 uA tails, about 2.5 uA in the diode at balance
xmta ta ibias vss vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmtb tb ibias vss vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* diode of the loads
xmcd cmd cmd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The output halves get a matching diode so both halves of each pair see the same
* drain voltage. Drains at vdd shifted the output common mode by about 30 mV (DIBL).
xmcx cmx cmx vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integration capacitor, two anti-parallel halves of 0.29 pF, with the 0.19 pF
* differential share of the common-mode load
* A series rppd of about 2 kOhm in each half puts a zero near the non-dominant poles. It cancels
* their 2 to 3 degrees of lag at the unity-gain frequency, which otherwise breaks the conservation
* of Q through INT1.
xc1 outp ca cap_cmim w=14u l=14u
xrc1 ca outn vss rppd w=1u l=7u b=0
xc2 outn cb cap_cmim w=14u l=14u
xrc2 cb outp vss rppd w=1u l=7u b=0
* common-mode load, 0.38 pF a side
* It keeps the CMFB crossing well below the pole of the load mirror.
xccp outp vss cap_cmim w=16u l=16u
xccn outn vss cap_cmim w=16u l=16u

* reset switches
xmip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsnp outp rst prp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspp outp rstb prp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsnn outn rst prn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspn outn rstb prn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
.ends torrix_integrator
