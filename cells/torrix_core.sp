* Torrix hyperjerk core

.subckt torrix_core vdd vss rst rst4 vcm ib_int1 ib_int2 ib_int3 ib_int4 ib_gm ib_tanh ib_mul idac
+ code0 code1 code2 code3 code4 code5 code6 code7 sign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_sign
+ prp1 prn1 prp2 prn2 prp3 prn3 prp4 prn4
+ x1p x1n x2p x2n x3p x3n x4p x4n

* integrator chain, x1' = x2, x2' = x3, x3' = x4
* Each capacitor is sized for the load that follows it, so that the four unity-gain frequencies match.
xint1 vdd vss x2p x2n x1p x1n prp1 prn1 rst vcm ib_int1 torrix_integrator wcap=10.02u lleak=400u
xint2 vdd vss x3p x3n x2p x2n prp2 prn2 rst vcm ib_int2 torrix_integrator wcap=11.27u lleak=400u
xint3 vdd vss x4p x4n x3p x3n prp3 prn3 rst vcm ib_int3 torrix_integrator wcap=10.23u lleak=400u

* x4 node, -a1*x3 by crossed inputs
* INT4 has its own reset, so that it alone can be released for the trim reading. Its leak resistor
* is longer, because the damping cell, multiplier and hold DAC add their output conductance here.
xint4 vdd vss x3n x3p x4p x4n prp4 prn4 rst4 vcm ib_int4 torrix_integrator wcap=8.2u lleak=760u

* damping, -a2*x4 by crossed inputs
xdamp vdd vss x4n x4p x4p x4n ib_gm torrix_gm

* nonlinear term b1*x2*tanh(b2*x1 - b3) with its coarse trim
xtanh vdd vss x1p x1n ib_tanh t1p t1n t2p t2n torrix_tanh
xmult vdd vss x2p x2n t1p t1n t2p t2n x4p x4n ib_mul
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_sign torrix_multiplier

* amplitude hold actuator
xdac vdd vss idac code0 code1 code2 code3 code4 code5 code6 code7 sign x4p x4n torrix_hold_dac
.ends torrix_core
