* Torrix coarse trim DAC
.subckt torrix_trim_dac vdd vss ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_sign outp outn

* reference diode
* 16 fingers of the bit unit take the 0.82 uA branch from the mixer, so one finger carries the 51 nA step,
* 0.41 uA at x4 after the output gain of 8. The stacked cascode diode sets every lower drain equal to its own.
XMREF ra ra vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.7p ad=1.36p ps=13.4u pd=10.72u $ 16 units, weak inversion at 51 nA a finger
XMREFC ibias ibias ra vss sg13_lv_nmos w=8u l=0.5u ng=16 as=1.7p ad=1.36p ps=13.4u pd=10.72u $ cascode diode at the density of the bit cascodes

* binary sinks
XMB0 m0 ra vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 unit
XMC0 d0 ibias m0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode against the 0.45 V swing of the drain
XMB1 m1 ra vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.17p ps=2.68u pd=1.34u $ 2 units
XMC1 d1 ibias m1 vss sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.17p ps=2.68u pd=1.34u
XMB2 m2 ra vss vss sg13_lv_nmos w=2u l=2u ng=4 as=0.51p ad=0.34p ps=4.02u pd=2.68u $ 4 units
XMC2 d2 ibias m2 vss sg13_lv_nmos w=2u l=0.5u ng=4 as=0.51p ad=0.34p ps=4.02u pd=2.68u
XMB3 m3 ra vss vss sg13_lv_nmos w=4u l=2u ng=8 as=0.85p ad=0.68p ps=6.7u pd=5.36u $ 8 units
XMC3 d3 ibias m3 vss sg13_lv_nmos w=4u l=0.5u ng=8 as=0.85p ad=0.68p ps=6.7u pd=5.36u
XMB4 m4 ra vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.7p ad=1.36p ps=13.4u pd=10.72u $ 16 units
XMC4 d4 ibias m4 vss sg13_lv_nmos w=8u l=0.5u ng=16 as=1.7p ad=1.36p ps=13.4u pd=10.72u
XMB5 m5 ra vss vss sg13_lv_nmos w=16u l=2u ng=32 as=3.4p ad=2.72p ps=26.8u pd=21.44u $ 32 units
XMC5 d5 ibias m5 vss sg13_lv_nmos w=16u l=0.5u ng=32 as=3.4p ad=2.72p ps=26.8u pd=21.44u

* bit inverters
XMIP0 cb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN0 cb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1 cb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN1 cb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2 cb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN2 cb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP3 cb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN3 cb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP4 cb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN4 cb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP5 cb5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN5 cb5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit steering
* An unused bit keeps flowing into vdd, so the sinks never change state and the reference stays put.
XMSB0 bus trim0 d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV0 vdd cb0 d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB1 bus trim1 d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV1 vdd cb1 d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB2 bus trim2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV2 vdd cb2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB3 bus trim3 d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV3 vdd cb3 d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB4 bus trim4 d4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV4 vdd cb4 d4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB5 bus trim5 d5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV5 vdd cb5 d5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sign inverter
XMIPS sb trim_sign vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINS sb trim_sign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sign steering
* outp is the sum node that drives x4p. Sinking from it adds to the current that the output stage
* sources into x4p and sinks from x4n, so trim_sign high raises outp-outn at x4.
XMSP outp trim_sign bus vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sign high, minimum size for the sum-node capacitance
XMSN outn sb bus vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sign low

* wire loads
CWib ibias vss 3f
CWra ra vss 2f
CWbus bus vss 2f
CWd0 d0 vss 1f
CWd1 d1 vss 1f
CWd2 d2 vss 1f
CWd3 d3 vss 1f
CWd4 d4 vss 1f
CWd5 d5 vss 1f
.ends torrix_trim_dac
