* Torrix chaotic random number generator

.subckt torrix vdd vss clk rst rst4
+ prp1 prn1 prp2 prn2 prp3 prn3 prp4 prn4
+ refp1 refn1 refp2 refn2 refp3 refn3 refp4 refn4 refp5 refn5
+ code0 code1 code2 code3 code4 code5 code6 code7 sign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_sign
+ q1 q2 q3 q4 q5

* bias and common-mode reference
xbias vdd vss vcm ib_int1 ib_int2 ib_int3 ib_int4 ib_gm ib_tanh ib_mul idac torrix_bias

* oscillator
xcore vdd vss rst rst4 vcm ib_int1 ib_int2 ib_int3 ib_int4 ib_gm ib_tanh ib_mul idac
+ code0 code1 code2 code3 code4 code5 code6 code7 sign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_sign
+ prp1 prn1 prp2 prn2 prp3 prn3 prp4 prn4
+ x1p x1n x2p x2n x3p x3n x4p x4n torrix_core

* stream comparators
xcmp1 vdd vss clk x1p x1n refp1 refn1 q1 torrix_comparator
xcmp2 vdd vss clk x2p x2n refp2 refn2 q2 torrix_comparator
xcmp3 vdd vss clk x3p x3n refp3 refn3 q3 torrix_comparator

* x4 stream, also the trim reading, so sized like CMP5
xcmp4 vdd vss clk x4p x4n refp4 refn4 q4 torrix_comparator_hold

* amplitude threshold
xcmp5 vdd vss clk x1p x1n refp5 refn5 q5 torrix_comparator_hold
.ends torrix
