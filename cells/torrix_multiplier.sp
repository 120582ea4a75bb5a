* Torrix multiplier
.subckt torrix_multiplier vdd vss x2p x2n t1p t1n t2p t2n outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_sign

* squarer inputs s(i1+i2), s(-i1-i2), s(i1-i2), s(i2-i1)
Xsq1 vdd vss t1p sump ref1 torrix_squarer
Xsq2 vdd vss t1n sump ref2 torrix_squarer
Xsq3 vdd vss t2p sumn ref3 torrix_squarer
Xsq4 vdd vss t2n sumn ref4 torrix_squarer

* replica at zero input for the sum-node pedestals
Xsq5 vdd vss rin rout rref torrix_squarer

Xmix vdd vss x2p x2n ibias t1p t1n t2p t2n ref1 ref2 ref3 ref4 sump sumn outp outn rin rref rout itrim torrix_mixer

* coarse trim at the sum nodes, ahead of the output gain
Xtrim vdd vss itrim trim0 trim1 trim2 trim3 trim4 trim5 trim_sign sump sumn torrix_trim_dac
.ends torrix_multiplier
