Torrix tanh cell transfer
.param vcm=0.6 vload=0.44

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 10u

* x1 through 1 kOhm around the common mode
Vd1 d1 0 0
Vcm cm 0 {vcm}
Ex1p x1ps cm d1 0 0.5
Ex1n x1ns cm d1 0 -0.5
R1p x1ps x1p 1k
R1n x1ns x1n 1k

* outputs held near the squarer input voltage
Xtanh vdd 0 x1p x1n ibias tp1 tn1 tp2 tn2 torrix_tanh
Vtp1 tp1 0 {vload}
Vtn1 tn1 0 {vload}
Vtp2 tp2 0 {vload}
Vtn2 tn2 0 {vload}

.control
dc Vd1 -0.5 0.5 0.005
let i1=i(vtp1)-i(vtn1)
wrdata tanh.txt v(d1) i1
.endc
.end
