* Torrix tanh cell
.subckt torrix_tanh vdd vss x1p x1n ibias tp1 tn1 tp2 tn2

* bias diode and tail
Xmb ibias ibias vss vss sg13_lv_nmos w=64u l=4u ng=16 as=12.24p ad=10.88p ps=78.12u pd=69.44u $ 10 uA, wide so the tail copy needs little headroom
Xmt tail ibias vss vss sg13_lv_nmos w=16u l=4u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ 2.5 uA tail, long because the tail node moves 0.15 V

* input stacks, input device over a diode
* Both devices of a side run in weak inversion, so the slope is 1/(2n(n+1)UT), about 6.6 /V at 27 C, with
* an exact tanh shape. The x1n side is 3.5 times the x1p side in both devices, so the offset is set by the
* area ratio alone and holds over temperature. The ratio is 3.5 rather than e^(2 b3) = 3 because the unequal
* drain voltages of the two sides take about 0.07 off b3 through the output conductance of the input devices.
Xm1p dp x1p ap vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ two fingers, weak inversion at 0.6 uA
Xm3p ap ap tail vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ log element, matches m1p
Xm1n dn x1n an vss sg13_lv_nmos w=70u l=1u ng=7 as=13.6p ad=13.6p ps=82.72u pd=82.72u $ seven fingers, ratio 3.5 sets b3
Xm3n an an tail vss sg13_lv_nmos w=70u l=1u ng=7 as=13.6p ad=13.6p ps=82.72u pd=82.72u $ seven fingers, ratio 3.5 sets b3

* output mirrors, two copies of each side at gain 2
Xpdp dp dp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode, 0 to 2.5 uA
Xpp1 tp1 dp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gain 2, I0(1+y)
Xpp2 tp2 dp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gain 2, I0(1+y)
Xpdn dn dn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode, 0 to 2.5 uA
Xpn1 tn1 dn vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gain 2, I0(1-y)
Xpn2 tn2 dn vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gain 2, I0(1-y)

* wire loads
Cw1 tail vss 3f
Cw2 ap vss 2f
Cw3 an vss 2f
Cw4 dp vss 4f
Cw5 dn vss 4f
.ends torrix_tanh
