Torrix squarer law
.param i0=2.5u iped={2.5*i0}

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref {i0}

* input current, pedestal plus sweep
Iin vdd in dc {iped}
Ibias_sweep vdd sense dc 0
Vsense sense in 0
Vout out 0 0.6

Xsq vdd 0 in out iref torrix_squarer

.control
dc Ibias_sweep -5u 5u 0.1u
* i_ob is the output copy minus the input, which counts the output mirror's error too
let iib=i(vsense)
let iob=-i(vout)-iib
let law=(4*2.5u-iib)^2/(16*2.5u)
let err=abs(iob-law)/(4*2.5u)*100
let error_pct=vecmax(err)
echo "error_pct = $&error_pct"
.endc
.end
