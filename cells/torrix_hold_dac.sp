* Torrix hold DAC
.subckt torrix_hold_dac vdd vss idac code0 code1 code2 code3 code4 code5 code6 code7 sign outp outn

* reference diode
* 213 fingers of the bit unit, so that one finger carries the 4.7 nA LSB at every corner
* The units run in deep weak inversion, where drain voltage moves the current by 6 % per 100 mV,
* so every leg is cascoded and the stacked reference sets each lower drain equal to its own.
XMREF ra ra vss vss sg13_lv_nmos w=106.5u l=4u ng=213 as=36.21p ad=36.21p ps=357.8u pd=357.8u
XMREFC idac idac ra vss sg13_lv_nmos w=106.5u l=1u ng=213 as=36.21p ad=36.21p ps=357.8u pd=357.8u

* binary sinks
XMB0 m0 ra vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC0 d0 idac m0 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1 m1 ra vss vss sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMC1 d1 idac m1 vss sg13_lv_nmos w=1u l=1u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMB2 m2 ra vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMC2 d2 idac m2 vss sg13_lv_nmos w=2u l=1u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMB3 m3 ra vss vss sg13_lv_nmos w=4u l=4u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u
XMC3 d3 idac m3 vss sg13_lv_nmos w=4u l=1u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u
XMB4 m4 ra vss vss sg13_lv_nmos w=8u l=4u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XMC4 d4 idac m4 vss sg13_lv_nmos w=8u l=1u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XMB5 m5 ra vss vss sg13_lv_nmos w=16u l=4u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u
XMC5 d5 idac m5 vss sg13_lv_nmos w=16u l=1u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u
XMB6 m6 ra vss vss sg13_lv_nmos w=32u l=4u ng=64 as=10.88p ad=10.88p ps=107.5u pd=107.5u
XMC6 d6 idac m6 vss sg13_lv_nmos w=32u l=1u ng=64 as=10.88p ad=10.88p ps=107.5u pd=107.5u
XMB7 m7 ra vss vss sg13_lv_nmos w=64u l=4u ng=128 as=21.76p ad=21.76p ps=215u pd=215u
XMC7 d7 idac m7 vss sg13_lv_nmos w=64u l=1u ng=128 as=21.76p ad=21.76p ps=215u pd=215u

* bit inverters
XMIP0 cb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN0 cb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1 cb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN1 cb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2 cb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN2 cb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP3 cb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN3 cb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP4 cb4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN4 cb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP5 cb5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN5 cb5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP6 cb6 code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN6 cb6 code6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP7 cb7 code7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN7 cb7 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit steering
* An unused bit keeps flowing into vdd, so the reference and the sinks never change state.
XMSB0 bus code0 d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV0 vdd cb0 d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB1 bus code1 d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV1 vdd cb1 d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB2 bus code2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV2 vdd cb2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB3 bus code3 d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV3 vdd cb3 d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB4 bus code4 d4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV4 vdd cb4 d4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB5 bus code5 d5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV5 vdd cb5 d5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB6 bus code6 d6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV6 vdd cb6 d6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB7 bus code7 d7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSV7 vdd cb7 d7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sign inverter
XMIPS sb sign vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINS sb sign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sign steering
* Sinking from outn raises outp-outn, which is a positive delta.
XMSN outn sign bus vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP outp sb bus vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
CWidac idac vss 5f
CWra ra vss 2f
CWbus bus vss 5f
CWd0 d0 vss 1f
CWd1 d1 vss 1f
CWd2 d2 vss 1f
CWd3 d3 vss 1f
CWd4 d4 vss 1f
CWd5 d5 vss 1f
CWd6 d6 vss 1f
CWd7 d7 vss 1f
.ends torrix_hold_dac
