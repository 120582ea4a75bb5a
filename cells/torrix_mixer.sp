* Torrix multiplier mixer
.subckt torrix_mixer vdd vss x2p x2n ibias in1 in2 in3 in4 ref1 ref2 ref3 ref4 sump sumn outp outn rin rref rout

* bias diode, 1.25 uA a finger
Xmb ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u $ 10 uA from ib_mul
Xmtp tailp ibias vss vss sg13_lv_nmos w=3u l=2u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ I_h = 3.75 uA
Xmtn tailn ibias vss vss sg13_lv_nmos w=3u l=2u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ I_h = 3.75 uA
Xmpr pref ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ 2.5 uA into the PMOS reference
Xmcb vcp ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.25 uA for the PMOS cascode bias

* PMOS reference and squarer I0 sources
Xpr pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ diode, 2.5 uA
Xpr1 ref1 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0
Xpr2 ref2 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0
Xpr3 ref3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0
Xpr4 ref4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0
Xpcn vcn pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.25 uA for the NMOS cascode bias

* replica squarer at zero input
Xprr rref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0 for the replica
Xpri rin pref vdd vdd sg13_lv_pmos w=10u l=2u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u $ 2.5 I0, exactly its pedestal
Xpro rout rout vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ diode, s(0)

* sum-node pedestals, 1.75 s(0)
* Each sum node carries s(a) + s(-a) = 2 s(0) + a^2/(8 I0). The pedestal copies 1.75 times the replica's s(0),
* which tracks the squarers' moderate-inversion excess over corners and leaves a few hundred nA as the class-AB
* standing current.
Xpbp sump rout vdd vdd sg13_lv_pmos w=7u l=2u ng=4 as=1.785p ad=1.19p ps=12.54u pd=8.36u $ 1.75 s(0)
Xpbn sumn rout vdd vdd sg13_lv_pmos w=7u l=2u ng=4 as=1.785p ad=1.19p ps=12.54u pd=8.36u $ 1.75 s(0)

* x2 voltage-to-current converter, Gm2 = 10 uS
* Degenerating with rppd makes Gm2 track the integrators' 1/R, and the residual 2/gm is about a quarter of it.
Xmvp dvp x2p tailp vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ weak inversion, small 1/gm
Xmvn dvn x2n tailn vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ weak inversion, small 1/gm
XRs tailp tailn vss rppd w=0.5u l=137u b=0 $ 72 kOhm, sets Gm2 = 10 uS

* V-I mirrors, I_h + i2 to squarers 1 and 4, I_h - i2 to squarers 2 and 3
Xpvp dvp dvp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ diode, 2 to 6 uA
Xpv1 in1 dvp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gain 1
Xpv4 in4 dvp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gain 1
Xpvn dvn dvn vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ diode, 2 to 6 uA
Xpv2 in2 dvn vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gain 1
Xpv3 in3 dvn vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gain 1

* cascode bias
Xpcbd vcp vcp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, one overdrive below the mirror gate
Xmcbd vcn vcn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode, puts the cascode sources near 0.25 V

* class-AB output, gain 40 from each sum node
* sump carries P' + delta and sumn carries N' + delta. Each is sourced into one output and sunk from the
* other, so i_d = 40 (P' - N') = 40 i1 i2 / (2 I0) with no standing common-mode current.
Xpdp sump sump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode, 0.25 to 2 uA
Xpop cpp sump vdd vdd sg13_lv_pmos w=80u l=1u ng=40 as=14.28p ad=13.6p ps=98.28u pd=93.6u $ gain 40 into outp
Xpcp outp vcp cpp vdd sg13_lv_pmos w=40u l=0.5u ng=20 as=7.48p ad=6.8p ps=51.48u pd=46.8u $ cascode, output conductance
Xpxp dp2 sump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy for the NMOS side
Xndp dp2 dp2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode
Xnon cnn dp2 vss vss sg13_lv_nmos w=40u l=1u ng=40 as=7.14p ad=6.8p ps=56.28u pd=53.6u $ gain 40 out of outn
Xncn outn vcn cnn vss sg13_lv_nmos w=20u l=0.5u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u $ cascode, output conductance

Xpdn sumn sumn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode, 0.25 to 2 uA
Xpon cpn sumn vdd vdd sg13_lv_pmos w=80u l=1u ng=40 as=14.28p ad=13.6p ps=98.28u pd=93.6u $ gain 40 into outn
Xpcn2 outn vcp cpn vdd sg13_lv_pmos w=40u l=0.5u ng=20 as=7.48p ad=6.8p ps=51.48u pd=46.8u $ cascode, output conductance
Xpxn dn2 sumn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy for the NMOS side
Xndn dn2 dn2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode
Xnop cnp dn2 vss vss sg13_lv_nmos w=40u l=1u ng=40 as=7.14p ad=6.8p ps=56.28u pd=53.6u $ gain 40 out of outp
Xncp outp vcn cnp vss sg13_lv_nmos w=20u l=0.5u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u $ cascode, output conductance

* wire loads
Cw1 sump vss 5f
Cw2 sumn vss 5f
Cw3 dvp vss 4f
Cw4 dvn vss 4f
Cw5 tailp vss 3f
Cw6 tailn vss 3f
Cw7 dp2 vss 2f
Cw8 dn2 vss 2f
Cw9 pref vss 5f
.ends torrix_mixer
