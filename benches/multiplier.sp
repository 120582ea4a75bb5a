Torrix multiplier with tanh cell
.include cells/torrix_multiplier.sp
.param vcm=0.6

* supplies, one a cell for the current figures
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vddm vddm 0 {vdd}
Ibt vddt ibt 10u
Ibm vddm ibm 10u

* state inputs through 1 kOhm
Vd1 d1 0 0
Vd2 d2 0 0
Vcm cm 0 {vcm}
Ex1p x1ps cm d1 0 0.5
Ex1n x1ns cm d1 0 -0.5
Ex2p x2ps cm d2 0 0.5
Ex2n x2ns cm d2 0 -0.5
R1p x1ps x1p 1k
R1n x1ns x1n 1k
R2p x2ps x2p 1k
R2n x2ns x2n 1k

* tanh cell, ammeters on its outputs
Xtanh vddt 0 x1p x1n ibt tp1 tn1 tp2 tn2 torrix_tanh
Vtp1 tp1 t1p 0
Vtn1 tn1 t1n 0
Vtp2 tp2 t2p 0
Vtn2 tn2 t2n 0

* multiplier into outputs held at the state common mode
Xmul vddm 0 x2p x2n t1p t1n t2p t2n outp outn ibm torrix_multiplier
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

.control
* record the standing supply currents at zero input
tran 1n 200n
let idd_tanh_ua=-1e6*mean(i(vddt))
let idd_multiplier_ua=-1e6*mean(i(vddm))
echo "idd_tanh_ua = $&idd_tanh_ua"
echo "idd_multiplier_ua = $&idd_multiplier_ua"

* sweep x1 inside, x2 outside
dc Vd1 -0.5 0.5 0.01 Vd2 -0.3 0.3 0.025
let i1=i(vtp1)-i(vtn1)
let id=(i(voutp)-i(voutn))/2
wrdata multiplier.txt v(d1) v(d2) i1 id

* small-signal response at x1 = 50 mV and x2 = 150 mV, at 15.9 MHz against 159 kHz
alter @vd1[dc]=0.05
alter @vd2[dc]=0.15
alter @vd1[acmag]=1
ac dec 10 159k 159meg
let h=(i(voutp)-i(voutn))/2
let ratio=h[20]/h[0]
let gain_x1_ratio=mag(ratio)
let phase_x1_deg=180/pi*cph(ratio)
echo "gain_x1_ratio = $&gain_x1_ratio"
echo "phase_x1_deg = $&phase_x1_deg"

alter @vd1[acmag]=0
alter @vd2[acmag]=1
ac dec 10 159k 159meg
let h=(i(voutp)-i(voutn))/2
let ratio=h[20]/h[0]
let gain_x2_ratio=mag(ratio)
let phase_x2_deg=180/pi*cph(ratio)
echo "gain_x2_ratio = $&gain_x2_ratio"
echo "phase_x2_deg = $&phase_x2_deg"

* output conductance of each output at 159 kHz, same input point
alter @vd2[acmag]=0
alter @voutp[acmag]=1
ac dec 10 159k 159meg
let gout_p_us=-1e6*real(i(voutp)[0])
echo "gout_p_us = $&gout_p_us"
alter @voutp[acmag]=0
alter @voutn[acmag]=1
ac dec 10 159k 159meg
let gout_n_us=-1e6*real(i(voutn)[0])
echo "gout_n_us = $&gout_n_us"
.endc
.end
