Torrix multiplier with tanh cell and coarse trim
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

* trim bits, counting through every code in the transient and held at DC otherwise
* Slot n of 100 ns holds magnitude n mod 64, with the sign high from slot 64 on.
Vb0 b0 0 dc 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
Vb1 b1 0 dc 0 pulse(0 {vdd} 200n 1n 1n 199n 400n)
Vb2 b2 0 dc 0 pulse(0 {vdd} 400n 1n 1n 399n 800n)
Vb3 b3 0 dc 0 pulse(0 {vdd} 800n 1n 1n 799n 1600n)
Vb4 b4 0 dc 0 pulse(0 {vdd} 1600n 1n 1n 1599n 3200n)
Vb5 b5 0 dc 0 pulse(0 {vdd} 3200n 1n 1n 3199n 6400n)
Vbs bs 0 dc 0 pulse(0 {vdd} 6400n 1n 1n 6399n 12800n)
Rb0 b0 trim0 1k
Rb1 b1 trim1 1k
Rb2 b2 trim2 1k
Rb3 b3 trim3 1k
Rb4 b4 trim4 1k
Rb5 b5 trim5 1k
Rbs bs trim_sign 1k

* tanh cell, ammeters on its outputs
Xtanh vddt 0 x1p x1n ibt tp1 tn1 tp2 tn2 torrix_tanh
Vtp1 tp1 t1p 0
Vtn1 tn1 t1n 0
Vtp2 tp2 t2p 0
Vtn2 tn2 t2n 0

* multiplier into outputs held at the state common mode
Xmul vddm 0 x2p x2n t1p t1n t2p t2n outp outn ibm trim0 trim1 trim2 trim3 trim4 trim5 trim_sign torrix_multiplier
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* integrator whose Gm is the x4 rate unit, outputs held at the common mode
* b1 and the zero-input output are referred to this Gm at the same corner and sample.
Vd3 d3 0 0
Ex3p x3ps cm d3 0 0.5
Ex3n x3ns cm d3 0 -0.5
R3p x3ps x3p 1k
R3n x3ns x3n 1k
Ibi vdd ibi 10u
Vrst rst 0 0
Xint vdd 0 x3p x3n gop gon cm cm rst cm ibi torrix_integrator
Vgop gop 0 {vcm}
Vgon gon 0 {vcm}

.control
set num_threads=1

* record the standing supply currents at zero input
tran 1n 90n
let idd_tanh_ua=-1e6*mean(i(vddt))
let idd_multiplier_ua=-1e6*mean(i(vddm))
echo "idd_tanh_ua = $&idd_tanh_ua"
echo "idd_multiplier_ua = $&idd_multiplier_ua"
let vhigh=v(vdd)[0]
set vhigh=$&vhigh

* measure the integrator Gm from a 40 mV step of its input
dc Vd3 -0.02 0.02 0.04
let igm=(i(vgop)-i(vgon))/2
wrdata gm.txt v(d3) igm

* record the untrimmed output at zero x2 across x1
dc Vd1 -0.5 0.5 0.01
let id=(i(voutp)-i(voutn))/2
wrdata untrimmed.txt v(d1) id

* find the middle of the residual over v1 = -0.12 to 0.24 V, the x1 range at every corner
let window=(v(d1) ge -0.12) & (v(d1) le 0.24)
let inside=id*window+(1-window)*id[50]
let target=-(vecmax(inside)+vecmin(inside))/2
set target=$&target

* step through every trim code at zero input, then order the slots by signed code
* Each slot is read at 75 and 95 ns, so that the fit can refuse a sweep that has not settled.
tran 5n 12.8u
linearize
let step_id=(i(voutp)-i(voutn))/2
let signed_code=vector(127)-63
let trim_id=vector(127)
let trim_early=vector(127)
let slot=0
while slot lt 128
  let magnitude=slot-64*floor(slot/64)
  let position=63+magnitude*(2*(slot ge 64)-1)
  if (slot ne 64)
    let trim_id[position]=step_id[20*slot+19]
    let trim_early[position]=step_id[20*slot+15]
  end
  let slot=slot+1
end
set sweep=$curplot

* pick the code nearest to the target
let miss=abs(trim_id - trim_id[63] - ( $target ))
let best=vecmin(miss)
let picked=0
let index=0
while index lt 127
  if miss[index] le best
    let picked=index-63
  end
  let index=index+1
end
echo "trim search picked code $&picked"

* write the sweep and the pick without the time scale
setplot new
let signed_code={$sweep}.signed_code
let trim_id={$sweep}.trim_id
let trim_early={$sweep}.trim_early
wrdata trim.txt signed_code trim_id trim_early
setplot new
let trim_code={$sweep}.picked
let magnitude=abs(trim_code)
wrdata code.txt trim_code magnitude

* hold the picked code for the sweeps that follow
let level=(magnitude-2*floor(magnitude/2))*$vhigh
alter @vb0[dc]=$&level
let level=(floor(magnitude/2)-2*floor(magnitude/4))*$vhigh
alter @vb1[dc]=$&level
let level=(floor(magnitude/4)-2*floor(magnitude/8))*$vhigh
alter @vb2[dc]=$&level
let level=(floor(magnitude/8)-2*floor(magnitude/16))*$vhigh
alter @vb3[dc]=$&level
let level=(floor(magnitude/16)-2*floor(magnitude/32))*$vhigh
alter @vb4[dc]=$&level
let level=floor(magnitude/32)*$vhigh
alter @vb5[dc]=$&level
let level=(trim_code gt 0)*$vhigh
alter @vbs[dc]=$&level

* sweep x1 inside, x2 outside, trimmed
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
