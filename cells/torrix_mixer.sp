* Torrix multiplier mixer
.subckt torrix_mixer vdd vss x2p x2n ibias in1 in2 in3 in4 ref1 ref2 ref3 ref4 sump sumn outp outn rin rref rout itrim

* bias diode, 1.25 uA a finger
Xmb ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u $ 10 uA from ib_mul
Xmtp tailp ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ I_h = 5 uA
Xmtn tailn ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ I_h = 5 uA
Xmpr pref ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ 2.5 uA into the PMOS reference
Xmcb vcp ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.25 uA for the PMOS cascode bias

* PMOS reference and squarer reference sources, I0/2 each
Xpr pref pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ diode, 2.5 uA, wide for a low drop at the slow corner
Xpr1 ref1 pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0/2, 0.15 V left above the reference stack at 1.08 V
Xpr2 ref2 pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0/2
Xpr3 ref3 pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0/2
Xpr4 ref4 pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0/2

* replica squarer at zero input
Xprr rref pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ I0/2 for the replica
Xpri rin pref vdd vdd sg13_lv_pmos w=18u l=0.5u ng=9 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ 2.25 I0, exactly its pedestal
Xpro rout rout vdd vdd sg13_lv_pmos w=6u l=1u ng=12 as=1.19p ad=1.02p ps=11.76u pd=10.08u $ diode, 2 s(0), 12 units for the 19/12 pedestal ratio

* trim DAC reference
Xptr itrim pref vdd vdd sg13_lv_pmos w=1.05u l=0.5u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u $ 0.82 uA into the trim DAC diode, a reach of 0.85 units at tt for the spread of the cascoded squarers

* sum-node pedestals, 3.17 s(0)
* Each sum node carries 2 (s(a) + s(-a)) = 4 s(0) + a^2/(4 I0). The pedestal copies 19/12 times the replica
* output, which tracks the squarers over corners and leaves delta as the class-AB standing current (2.4 uA at tt,
* 1.3 uA at slow and 3.2 uA at fast at zero input). delta also absorbs any shortfall of the tanh and V-I currents
* against the squarer pedestals, which is why it is smallest at the slow corner.
Xpbp sump rout vdd vdd sg13_lv_pmos w=9.5u l=1u ng=19 as=1.7p ad=1.7p ps=16.8u pd=16.8u $ 19/12 x 2 s(0), long for matching, drain only on the sum node
Xpbn sumn rout vdd vdd sg13_lv_pmos w=9.5u l=1u ng=19 as=1.7p ad=1.7p ps=16.8u pd=16.8u $ 19/12 x 2 s(0)

* x2 voltage-to-current converter, Gm2 = 20 uS
* Degenerating with rppd makes Gm2 track the integrators' 1/R. The capacitor across the resistor puts a zero
* near 200 MHz that cancels the delay of the x2 path at 15.9 MHz.
Xmvp dvp x2p tailp vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ weak inversion, small 1/gm and drain capacitance
Xmvn dvn x2n tailn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ weak inversion, small 1/gm and drain capacitance
XRs tailp tailn vss rppd w=0.5u l=63u b=0 $ 33 kOhm, sets Gm2 = 20 uS with the residual 2/gm
Xcs tailp tailn cap_cmim w=4u l=4u $ about 25 fF, lead zero

* V-I mirrors, I_h + i2 to squarers 1 and 4, I_h - i2 to squarers 2 and 3
Xpvp dvp dvp vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ diode, 0.3 to 10 uA, short for a fast node
Xpv1 in1 dvp vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ gain 1
Xpv4 in4 dvp vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ gain 1
Xpvn dvn dvn vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ diode, 0.3 to 10 uA, short for a fast node
Xpv2 in2 dvn vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ gain 1
Xpv3 in3 dvn vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ gain 1

* cascode bias
Xpcbd vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long diode, puts the cascode sources about 0.27 V below vdd

* sum-node diodes, cascoded at the same drain voltage as the output devices
* Each diode gate is fed through a resistor to a capacitor, so the sum node leads the diode current by a
* zero near 38 MHz. This cancels most of the delay of the squarers and the output stage at 15.9 MHz, and leaves
* the lag of 7.6 degrees from x1 and 3.8 from x2 at tt that the whole circuit's codes were found with.
Xpdp xp gsp vdd vdd sg13_lv_pmos w=1u l=0.25u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u $ diode, delta to delta + 5 uA
Xpcd sump vcp xp vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ cascode diode, density of pcp
XRzp sump gsp vss rppd w=0.5u l=130u b=0 $ 66 kOhm, lead zero with Czp
Xczp gsp vdd cap_cmim w=6.5u l=6.5u $ about 64 fF, retuned for the cascoded squarer outputs
Xpdn yp gsn vdd vdd sg13_lv_pmos w=1u l=0.25u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u $ diode, delta to delta + 5 uA
Xpcdn sumn vcp yp vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ cascode diode, density of pcn2
XRzn sumn gsn vss rppd w=0.5u l=130u b=0 $ 66 kOhm, lead zero with Czn
Xczn gsn vdd cap_cmim w=6.5u l=6.5u $ about 64 fF

* class-AB output, gain 8 from each sum node
* sump carries P' + delta and sumn carries N' + delta. Each is sourced into one output and sunk from the
* other, so i_d = 8 (P' - N') = 8 i1 i2 / I0 with no standing common-mode current.
Xpop cpp sump vdd vdd sg13_lv_pmos w=8u l=0.25u ng=16 as=1.53p ad=1.36p ps=15.12u pd=13.44u $ gain 8 into outp
Xpcp outp vcp cpp vdd sg13_lv_pmos w=15u l=0.5u ng=15 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ cascode, 0.2 V left at outp = 0.72 V
Xpxp zp sump vdd vdd sg13_lv_pmos w=1u l=0.25u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u $ copy for the NMOS side
Xpcx dp2 vcp zp vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ cascode, same drain voltage as pdp so the copy is exact
Xndp xn dp2 vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode
Xncd dp2 gxn xn vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ regulated cascode diode, holds xn at the output device drain voltage
Xnon cnn dp2 vss vss sg13_lv_nmos w=4u l=0.25u ng=8 as=0.85p ad=0.68p ps=8.4u pd=6.72u $ gain 8 out of outn
Xncn outn gnn cnn vss sg13_lv_nmos w=7.5u l=1u ng=5 as=1.53p ad=1.53p ps=11.04u pd=11.04u $ regulated cascode, output conductance

Xpon cpn sumn vdd vdd sg13_lv_pmos w=8u l=0.25u ng=16 as=1.53p ad=1.36p ps=15.12u pd=13.44u $ gain 8 into outn
Xpcn2 outn vcp cpn vdd sg13_lv_pmos w=15u l=0.5u ng=15 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ cascode, 0.2 V left at outn = 0.72 V
Xpxn zn sumn vdd vdd sg13_lv_pmos w=1u l=0.25u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u $ copy for the NMOS side
Xpcxn dn2 vcp zn vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ cascode, same drain voltage as pdn so the copy is exact
Xndn yn dn2 vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode
Xncdn dn2 gyn yn vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ regulated cascode diode, holds yn at the output device drain voltage
Xnop cnp dn2 vss vss sg13_lv_nmos w=4u l=0.25u ng=8 as=0.85p ad=0.68p ps=8.4u pd=6.72u $ gain 8 out of outp
Xncp outp gnp cnp vss sg13_lv_nmos w=7.5u l=1u ng=5 as=1.53p ad=1.53p ps=11.04u pd=11.04u $ regulated cascode, output conductance

* NMOS cascode boosters, 1.25 uA each
* The output NMOS cascodes and the diode-side cascodes use the same booster, so the drains of the diode and of
* the gain-8 device sit at the same gate-source drop and the mirror ratio holds over corners.
Xbxn gxn xn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ booster, gain about 20
Xlxn gxn pref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load, 1.25 uA
Xbyn gyn yn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ booster
Xlyn gyn pref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load, 1.25 uA
Xbnp gnp cnp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ booster
Xlnp gnp pref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load, 1.25 uA
Xbnn gnn cnn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ booster
Xlnn gnn pref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load, 1.25 uA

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
Cw10 xp vss 2f
Cw11 yp vss 2f
Cw12 gsp vss 2f
Cw13 gsn vss 2f
Cw14 cpp vss 3f
Cw15 cpn vss 3f
Cw16 zp vss 2f
Cw17 zn vss 2f
Cw18 xn vss 2f
Cw19 yn vss 2f
Cw20 cnp vss 3f
Cw21 cnn vss 3f
Cw22 gxn vss 2f
Cw23 gyn vss 2f
Cw24 gnp vss 2f
Cw25 gnn vss 2f
Cw26 vcp vss 5f
Cw27 rout vss 4f
Cw28 itrim vss 2f
.ends torrix_mixer
