Torrix squarer law
.param i0=5u iped={2.25*i0}

* supply and bias, the reference stack runs at I0/2
Vdd vdd 0 {vdd}
Iref vdd iref {i0/2}

* input current, pedestal plus sweep
Iin vdd in dc {iped}
Ibias_sweep vdd sense dc 0
Vsense sense in 0
Vout out 0 0.6

Xsq vdd 0 in out iref torrix_squarer

.control
dc Ibias_sweep -10u 10u 0.2u
* i_ob is half the gain-2 output copy minus the input, which counts the output mirror's error too
let iib=i(vsense)
let iob=-i(vout)/2-iib
let law=(4*5u-iib)^2/(16*5u)
let err=abs(iob-law)/(4*5u)*100
let error_pct=vecmax(err)
echo "error_pct = $&error_pct"
.endc
.end
