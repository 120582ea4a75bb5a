* Torrix tanh cell
.subckt torrix_tanh vdd vss x1p x1n ibias tp1 tn1 tp2 tn2

* bias diode and tail
Xmb ibias ibias vss vss sg13_lv_nmos w=64u l=8u ng=16 as=12.24p ad=10.88p ps=78.12u pd=69.44u $ 10 uA, wide so the tail copy needs little headroom, L = 8 against the drain-voltage gain of the tail at fast
Xmt tail ibias vss vss sg13_lv_nmos w=40u l=8u ng=10 as=8.16p ad=6.8p ps=52.08u pd=43.4u $ 6.25 uA tail, sets the squarer input swing I_T*y

* input stacks, input device over a diode
* Both devices of a side run in weak inversion, so the slope is near 1/(2n(n+1)UT) with an exact tanh shape.
* The x1n side is 3.5 times the x1p side in both devices, so the offset b3 is set by the area ratio.
Xm1p dp x1p ap vss sg13_lv_nmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=61.36u pd=41.36u $ deep weak inversion, the width leaves the tail 0.1 V at slow, L = 1 keeps the halo threshold low
Xm3p ap ap tail vss sg13_lv_nmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=61.36u pd=41.36u $ log element, matches m1p
Xm1n dn x1n an vss sg13_lv_nmos w=140u l=1u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u $ fourteen fingers, ratio 3.5 sets b3
Xm3n an an tail vss sg13_lv_nmos w=140u l=1u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u $ fourteen fingers, ratio 3.5 sets b3

* output mirrors, two copies of each side at gain 2
* Each diode gate is fed through a resistor to a capacitor. The gate lags the drain, so the drain voltage and
* the copies lead, which cancels part of the delay of the stack and mirrors at 15.9 MHz (zero near 45 MHz).
Xpdp dp gdp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ diode, L = 0.5 halves the drain-voltage error of the gain of 2 from 1.08 to 1.32 V
Xpp1 tp1 dp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ gain 2, I_T(1+y)
Xpp2 tp2 dp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ gain 2, I_T(1+y)
Xpdn dn gdn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ diode, L = 0.5 halves the drain-voltage error of the gain of 2 from 1.08 to 1.32 V
Xpn1 tn1 dn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ gain 2, I_T(1-y)
Xpn2 tn2 dn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ gain 2, I_T(1-y)
XRtp dp gdp vss rppd w=0.5u l=130u b=0 $ 66 kOhm, lead zero with Ctp
XRtn dn gdn vss rppd w=0.5u l=130u b=0 $ 66 kOhm, lead zero with Ctn
Xctp gdp vdd cap_cmim w=6u l=6u $ about 55 fF, more lead for the wider stack and the longer copies
Xctn gdn vdd cap_cmim w=6u l=6u $ about 55 fF

* wire loads
Cw1 tail vss 3f
Cw2 ap vss 2f
Cw3 an vss 2f
Cw4 dp vss 4f
Cw5 dn vss 4f
Cw6 gdp vss 2f
Cw7 gdn vss 2f
.ends torrix_tanh
