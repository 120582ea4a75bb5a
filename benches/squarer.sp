Torrix squarer law
.param i0=5u iped={2.25*i0} vcm=0.6

* supply and bias, the reference stack runs at I0/2
Vdd vdd 0 {vdd}
Iref vdd iref {i0/2}

* input current, pedestal plus sweep
Iin vdd in dc {iped}
Ibias_sweep vdd sense dc 0
Vsense sense in 0

* output held at the sum node of a multiplier at zero input, where the squarer works in the circuit
Eout outs 0 sump 0 1
Vout outs out 0
Xsq vdd 0 in out iref torrix_squarer

* multiplier at zero input: tanh cell, four squarers, their replica and the mixer
Ibt vdd ibt 10u
Ibm vdd ibm 10u
Vx1p x1p 0 {vcm}
Vx1n x1n 0 {vcm}
Vx2p x2p 0 {vcm}
Vx2n x2n 0 {vcm}
Xtanh vdd 0 x1p x1n ibt t1p t1n t2p t2n torrix_tanh
Xsq1 vdd 0 t1p sump ref1 torrix_squarer
Xsq2 vdd 0 t1n sump ref2 torrix_squarer
Xsq3 vdd 0 t2p sumn ref3 torrix_squarer
Xsq4 vdd 0 t2n sumn ref4 torrix_squarer
Xsq5 vdd 0 rin rout rref torrix_squarer
Xmix vdd 0 x2p x2n ibm t1p t1n t2p t2n ref1 ref2 ref3 ref4 sump sumn outp outn rin rref rout itrim torrix_mixer
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* trim DAC reference diode in place of the DAC, whose bits are all off at code 0
Xtrimload itrim itrim 0 0 sg13_lv_nmos w=8u l=2u ng=16 as=1.7p ad=1.36p ps=13.4u pd=10.72u

.control
set num_threads=1
dc Ibias_sweep -10u 10u 0.2u
let sum_node_v=v(sump)[50]
echo "sum_node_v = $&sum_node_v"

* i_ob is half the gain-2 output copy minus the input, which counts the output mirror's error too
let iib=i(vsense)
let iob=i(vout)/2-iib
let law=(4*5u-iib)^2/(16*5u)
let err=abs(iob-law)/(4*5u)*100
let error_pct=vecmax(err)
echo "error_pct = $&error_pct"
.endc
.end
