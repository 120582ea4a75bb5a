* Torrix bias
.subckt torrix_bias vdd vss vcm ib_int1 ib_int2 ib_int3 ib_int4 ib_gm ib_tanh ib_mul idac

* constant-gm core, 5 uA a branch
* reference diode
xmn1 n1 n1 vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 8x device on the rppd, moderate inversion
xmn2 p1 n1 s2 vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xrs s2 vss vss rppd w=1u l=85u b=0
* PMOS mirror, long L against the 0.24 V supply span
xmp1 n1 p1 vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp2 p1 p1 vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* start-up
* weak pull-up keeps ss high until the core conducts
xmsu ss vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsd ss n1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsk p1 ss vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias outputs, 10 uA each
xmo1 ib_int1 p1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmo2 ib_int2 p1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmo3 ib_int3 p1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmo4 ib_int4 p1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmo5 ib_gm p1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmo6 ib_tanh p1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmo7 ib_mul p1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 1 uA for the hold DAC
xmo8 idac p1 vdd vdd sg13_lv_pmos w=0.7u l=2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* common-mode reference
* Four fingers of the integrator input pair sit on a scaled copy of its tail, so vcm
* follows the pair's Vgs and every integrator tail keeps about 0.25 V.
xmpr vcm p1 vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmr2 vcm vcm rc vss sg13_lv_nmos w=12.8u l=1u ng=4 as=3.392p ad=2.432p ps=21.32u pd=14.32u
xmr1 rc vcm rx vss sg13_lv_nmos w=6.4u l=0.5u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u
xrx1 rx rx1 vss rppd w=0.5u l=24u b=0
xrx2 rx1 rx2 vss rppd w=0.5u l=24u b=0
xrx3 rx2 rx3 vss rppd w=0.5u l=24u b=0
xrx4 rx3 vss vss rppd w=0.5u l=24u b=0

* wire loads
cwn1 n1 vss 5f
cwp1 p1 vss 20f
cws2 s2 vss 3f
cwss ss vss 2f
cwvc vcm vss 20f
cwrc rc vss 2f
cwrx rx vss 3f
.ends torrix_bias
