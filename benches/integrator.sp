* Torrix integrator chain AC testbench
.include $ROOT/cells/torrix_multiplier.sp

* capacitor sides and leak segments, as set on the instances in torrix_core
.param wc1=10.02u wc2=11.27u wc3=10.23u wc4=8.2u lk=400u lk4=760u

* supplies and bias
vdd vdd 0 {vdd}
xbias vdd 0 vcm ib1 ib2 ib3 ib4 ibg ibt ibm ibd torrix_bias
.subckt biasdiode a vss
xm a a vss vss sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
.ends

* copies of the bias outputs for the extra cells, so every cell follows the bias over the corners
vst ibt ibts 0
vsm ibm ibms 0
vsg ibg ibgs 0
vs1 ib1 ib1s 0

* common-mode copy for presets and held nodes, so nothing loads vcm
ecm cmref 0 vcm 0 1
rpre cmref pre 1k
vlo lo 0 0
rlo lo rstlo 1k
vhi hi 0 {vdd}
rhi hi rsthi 1k
vac ac 0 dc 0 ac 1

* comparator clocks held low, in the reset phase
* A latch held in evaluation at zero input sits at its metastable point.
rclk lo clk 1k

* INT1 under test
bs1p s1p 0 v=v(cmref)+v(ac)/2
bs1n s1n 0 v=v(cmref)-v(ac)/2
rs1p s1p c1p 1k
rs1n s1n c1n 1k
cb1p c1p i1p 1
cb1n c1n i1n 1
* DC path only, holds the input common mode at vcm and opens above 1 Hz
bf1p f1p 0 v=v(cmref)+(v(o1n)-v(o1p))/2
bf1n f1n 0 v=v(cmref)-(v(o1n)-v(o1p))/2
lf1p f1p i1p 1e9
lf1n f1n i1n 1e9
xint1 vdd 0 i1p i1n o1p o1n pre pre rstlo vcm ib1s torrix_integrator wcap={wc1} lleak={lk}
* output hold, shorted for the Gm run only
rh1p o1p h1p 1e12
rh1n o1n h1n 1e12
vh1p h1p cmref 0
vh1n h1n cmref 0
* tanh cell, whose outputs feed a multiplier with its x2 input quiet and its output held
* Every multiplier in this bench has its trim code at zero.
xt1 vdd 0 o1p o1n ibts t1a t1b t1c t1d torrix_tanh
xm1 vdd 0 pre pre t1a t1b t1c t1d m1p m1n ibms lo lo lo lo lo lo lo torrix_multiplier
vm1p m1p cmref 0
vm1n m1n cmref 0
* CMP1 and CMP5
xc1 vdd 0 clk o1p o1n pre pre q1 torrix_comparator
xc5 vdd 0 clk o1p o1n pre pre q5 torrix_comparator_hold

* INT2 under test
bs2p s2p 0 v=v(cmref)+v(ac)/2
bs2n s2n 0 v=v(cmref)-v(ac)/2
rs2p s2p c2p 1k
rs2n s2n c2n 1k
cb2p c2p i2p 1
cb2n c2n i2n 1
* DC path only, holds the input common mode at vcm and opens above 1 Hz
bf2p f2p 0 v=v(cmref)+(v(o2n)-v(o2p))/2
bf2n f2n 0 v=v(cmref)-(v(o2n)-v(o2p))/2
lf2p f2p i2p 1e9
lf2n f2n i2n 1e9
xint2 vdd 0 i2p i2n o2p o2n pre pre rstlo vcm ib2 torrix_integrator wcap={wc2} lleak={lk}
* output hold, shorted for the Gm run only
rh2p o2p h2p 1e12
rh2n o2n h2n 1e12
vh2p h2p cmref 0
vh2n h2n cmref 0
* INT1 input
xla2 vdd 0 o2p o2n la2p la2n pre pre rsthi vcm iba2 torrix_integrator
fla2 vdd iba2 vs1 1
* multiplier x2 input, its tanh cell quiet and its output held
xt2 vdd 0 pre pre ibt2 t2a t2b t2c t2d torrix_tanh
ftb2 vdd ibt2 vst 1
xm2 vdd 0 o2p o2n t2a t2b t2c t2d m2p m2n ibm2 lo lo lo lo lo lo lo torrix_multiplier
fmb2 vdd ibm2 vsm 1
vm2p m2p cmref 0
vm2n m2n cmref 0
* CMP2
xc2 vdd 0 clk o2p o2n pre pre q2 torrix_comparator

* INT3 under test
bs3p s3p 0 v=v(cmref)+v(ac)/2
bs3n s3n 0 v=v(cmref)-v(ac)/2
rs3p s3p c3p 1k
rs3n s3n c3n 1k
cb3p c3p i3p 1
cb3n c3n i3n 1
* DC path only, holds the input common mode at vcm and opens above 1 Hz
bf3p f3p 0 v=v(cmref)+(v(o3n)-v(o3p))/2
bf3n f3n 0 v=v(cmref)-(v(o3n)-v(o3p))/2
lf3p f3p i3p 1e9
lf3n f3n i3n 1e9
xint3 vdd 0 i3p i3n o3p o3n pre pre rstlo vcm ib3 torrix_integrator wcap={wc3} lleak={lk}
* output hold, shorted for the Gm run only
rh3p o3p h3p 1e12
rh3n o3n h3n 1e12
vh3p h3p cmref 0
vh3n h3n cmref 0
* INT2 input, and INT4 input crossed
xla3 vdd 0 o3p o3n la3p la3n pre pre rsthi vcm iba3 torrix_integrator
fla3 vdd iba3 vs1 1
xlb3 vdd 0 o3n o3p lb3p lb3n pre pre rsthi vcm ibb3 torrix_integrator
flb3 vdd ibb3 vs1 1
* CMP3
xc3 vdd 0 clk o3p o3n pre pre q3 torrix_comparator

* INT4 under test
bs4p s4p 0 v=v(cmref)+v(ac)/2
bs4n s4n 0 v=v(cmref)-v(ac)/2
rs4p s4p c4p 1k
rs4n s4n c4n 1k
cb4p c4p i4p 1
cb4n c4n i4n 1
* DC path only, holds the input common mode at vcm and opens above 1 Hz
bf4p f4p 0 v=v(cmref)+(v(o4n)-v(o4p))/2
bf4n f4n 0 v=v(cmref)-(v(o4n)-v(o4p))/2
lf4p f4p i4p 1e9
lf4n f4n i4n 1e9
xint4 vdd 0 i4p i4n o4p o4n pre pre rstlo vcm ib4 torrix_integrator wcap={wc4} lleak={lk4}
* output hold, shorted for the Gm run only
rh4p o4p h4p 1e12
rh4n o4n h4n 1e12
vh4p h4p cmref 0
vh4n h4n cmref 0
* INT3 input
xla4 vdd 0 o4p o4n la4p la4n pre pre rsthi vcm iba4 torrix_integrator
fla4 vdd iba4 vs1 1
* damping cell as in torrix_core, input and output on x4
* Its transconductance is taken out of the INT4 response below, using its copy xgm.
xdamp vdd 0 o4n o4p o4p o4n ibgs torrix_gm
* multiplier output, its inputs quiet
xt4 vdd 0 pre pre ibt4 t4a t4b t4c t4d torrix_tanh
ftb4 vdd ibt4 vst 1
xm4 vdd 0 pre pre t4a t4b t4c t4d o4p o4n ibm4 lo lo lo lo lo lo lo torrix_multiplier
fmb4 vdd ibm4 vsm 1
* hold DAC output at code zero
xdac vdd 0 ibd lo lo lo lo lo lo lo lo lo o4p o4n torrix_hold_dac
* CMP4
xc4 vdd 0 clk o4p o4n pre pre q4 torrix_comparator_hold

* damping cell for a2, driven by the INT4 test signal, output into ammeters
xgm vdd 0 s4n s4p gmp gmn ibgm torrix_gm
fgm vdd ibgm vsg 1
vgmp gmp cmref 0
vgmn gmn cmref 0

* starting point for the operating point, which does not converge at the slow corner and at ff with wcs passives without it
.nodeset v(xbias.p1)={vdd-0.55} v(xbias.n1)=0.33 v(vcm)=0.6 v(o1p)=0.6 v(o1n)=0.6 v(i1p)=0.6 v(i1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(i2p)=0.6 v(i2n)=0.6 v(o3p)=0.6 v(o3n)=0.6 v(i3p)=0.6 v(i3n)=0.6 v(o4p)=0.6 v(o4n)=0.6 v(i4p)=0.6 v(i4n)=0.6

.control
set num_threads=1
save all
* response with the outputs open, then the Gm run with the outputs shorted
* The open run goes first because the operating point at ff with wcs passives fails after the shorted one.
ac dec 40 1 1g
* short the outputs for the Gm run
alter rh1p resistance=1m
alter rh1n resistance=1m
alter rh2p resistance=1m
alter rh2n resistance=1m
alter rh3p resistance=1m
alter rh3n resistance=1m
alter rh4p resistance=1m
alter rh4n resistance=1m
ac lin 1 100k 100k
let gm1 = abs(real((i(vh1p)-i(vh1n))/2/(v(i1p)-v(i1n))))*1e6
let gm2 = abs(real((i(vh2p)-i(vh2n))/2/(v(i2p)-v(i2n))))*1e6
let gm3 = abs(real((i(vh3p)-i(vh3n))/2/(v(i3p)-v(i3n))))*1e6
let gm4 = abs(real((i(vh4p)-i(vh4n))/2/(v(i4p)-v(i4n))))*1e6
let gmd = abs(real((i(vgmp)-i(vgmn))/2/(v(s4p)-v(s4n))))*1e6
let damp = gmd/gm4
set dampv = "$&damp"
set gm1v = "$&gm1"
set gm2v = "$&gm2"
set gm3v = "$&gm3"
set gm4v = "$&gm4"

* back to the response
setplot ac1

* INT1 response
let h1 = (v(o1p)-v(o1n))/(v(i1p)-v(i1n))
let g1 = vdb(h1)
let p1 = 180/pi*cph(h1)
let fu1 = 0
let a1 = 0
let pu1 = 0
meas ac fu1 when g1=0 fall=1 > /dev/null
meas ac a1 find g1 at=10 > /dev/null
meas ac pu1 find p1 at=fu1 > /dev/null
set fu1v = "$&fu1"
set pu1v = "$&pu1"
set a1v = "$&a1"

* INT2 response
let h2 = (v(o2p)-v(o2n))/(v(i2p)-v(i2n))
let g2 = vdb(h2)
let p2 = 180/pi*cph(h2)
let fu2 = 0
let a2 = 0
let pu2 = 0
meas ac fu2 when g2=0 fall=1 > /dev/null
meas ac a2 find g2 at=10 > /dev/null
meas ac pu2 find p2 at=fu2 > /dev/null
set fu2v = "$&fu2"
set pu2v = "$&pu2"
set a2v = "$&a2"

* INT3 response
let h3 = (v(o3p)-v(o3n))/(v(i3p)-v(i3n))
let g3 = vdb(h3)
let p3 = 180/pi*cph(h3)
let fu3 = 0
let a3 = 0
let pu3 = 0
meas ac fu3 when g3=0 fall=1 > /dev/null
meas ac a3 find g3 at=10 > /dev/null
meas ac pu3 find p3 at=fu3 > /dev/null
set fu3v = "$&fu3"
set pu3v = "$&pu3"
set a3v = "$&a3"

* INT4 response, without the damping transconductance
let h4 = 1/((v(i4p)-v(i4n))/(v(o4p)-v(o4n)) - $dampv)
let g4 = vdb(h4)
let p4 = 180/pi*cph(h4)
let fu4 = 0
let a4 = 0
let pu4 = 0
meas ac fu4 when g4=0 fall=1 > /dev/null
meas ac a4 find g4 at=10 > /dev/null
meas ac pu4 find p4 at=fu4 > /dev/null
set fu4v = "$&fu4"
set pu4v = "$&pu4"
set a4v = "$&a4"

* report, only when every crossing was found
if $fu1v > 0 and $fu2v > 0 and $fu3v > 0 and $fu4v > 0
  let fmean = ($fu1v + $fu2v + $fu3v + $fu4v)/4
  echo "INT1"
  let x = 1e-6*$fu1v
  echo "unity_mhz = $&x"
  let x = abs(-90 - $pu1v)
  echo "excess_phase_deg = $&x"
  let x = 10^(-$a1v/20)
  echo "leak = $&x"
  echo "dc_gain_db = $a1v"
  echo "gm_us = $gm1v"
  let x = 100*($fu1v/fmean - 1)
  echo "rate_error_pct = $&x"
  echo "INT2"
  let x = 1e-6*$fu2v
  echo "unity_mhz = $&x"
  let x = abs(-90 - $pu2v)
  echo "excess_phase_deg = $&x"
  let x = 10^(-$a2v/20)
  echo "leak = $&x"
  echo "dc_gain_db = $a2v"
  echo "gm_us = $gm2v"
  let x = 100*($fu2v/fmean - 1)
  echo "rate_error_pct = $&x"
  echo "INT3"
  let x = 1e-6*$fu3v
  echo "unity_mhz = $&x"
  let x = abs(-90 - $pu3v)
  echo "excess_phase_deg = $&x"
  let x = 10^(-$a3v/20)
  echo "leak = $&x"
  echo "dc_gain_db = $a3v"
  echo "gm_us = $gm3v"
  let x = 100*($fu3v/fmean - 1)
  echo "rate_error_pct = $&x"
  echo "INT4"
  let x = 1e-6*$fu4v
  echo "unity_mhz = $&x"
  let x = abs(-90 - $pu4v)
  echo "excess_phase_deg = $&x"
  let x = 10^(-$a4v/20)
  echo "leak = $&x"
  echo "dc_gain_db = $a4v"
  echo "gm_us = $gm4v"
  let x = 100*($fu4v/fmean - 1)
  echo "rate_error_pct = $&x"
  echo "damping cell"
  let x = 3*$fu4v/($fu1v + $fu2v + $fu3v)
  echo "a1_ratio = $&x"
  echo "a2_ratio = $dampv"
else
  echo "unity-gain crossing not found: $fu1v $fu2v $fu3v $fu4v"
end
.endc
.end
