* Torrix integrator chain AC testbench

* supplies and bias
vdd vdd 0 {vdd}
xbias vdd 0 vcm ib1 ib2 ib3 ib4 ibg ibt ibm ibd torrix_bias
* stand-ins for the tanh, multiplier and DAC bias consumers
xdt ibt 0 biasdiode
xdm ibm 0 biasdiode
xdd ibd 0 biasdiode
.subckt biasdiode a vss
xm a a vss vss sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
.ends

* common-mode copy for presets and held nodes, so nothing loads vcm
ecm cmref 0 vcm 0 1
rpre cmref pre 1k
vlo lo 0 0
rlo lo rstlo 1k
vhi hi 0 {vdd}
rhi hi rsthi 1k
vac ac 0 dc 0 ac 1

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
xint1 vdd 0 i1p i1n o1p o1n pre pre rstlo vcm ib1 torrix_integrator
* output hold for the Gm run, open in the first run
rh1p o1p h1p 1e12
rh1n o1n h1n 1e12
vh1p h1p cmref 0
vh1n h1n cmref 0
* estimate: tanh cell input and two comparators, 20 fF a pin each
cl1p o1p 0 60f
cl1n o1n 0 60f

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
xint2 vdd 0 i2p i2n o2p o2n pre pre rstlo vcm ib2 torrix_integrator
* output hold for the Gm run, open in the first run
rh2p o2p h2p 1e12
rh2n o2n h2n 1e12
vh2p h2p cmref 0
vh2n h2n cmref 0
* INT1
xla2 vdd 0 o2p o2n la2p la2n pre pre rsthi vcm iba2 torrix_integrator
ila2 vdd iba2 10u
* estimate: multiplier x2 input and one comparator, 20 fF a pin each
cl2p o2p 0 40f
cl2n o2n 0 40f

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
xint3 vdd 0 i3p i3n o3p o3n pre pre rstlo vcm ib3 torrix_integrator
* output hold for the Gm run, open in the first run
rh3p o3p h3p 1e12
rh3n o3n h3n 1e12
vh3p h3p cmref 0
vh3n h3n cmref 0
* INT2 and INT4, the latter crossed
xla3 vdd 0 o3p o3n la3p la3n pre pre rsthi vcm iba3 torrix_integrator
ila3 vdd iba3 10u
xlb3 vdd 0 o3n o3p lb3p lb3n pre pre rsthi vcm ibb3 torrix_integrator
ilb3 vdd ibb3 10u
* estimate: one comparator, 20 fF a pin
cl3p o3p 0 20f
cl3n o3n 0 20f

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
xint4 vdd 0 i4p i4n o4p o4n pre pre rstlo vcm ib4 torrix_integrator
* output hold for the Gm run, open in the first run
rh4p o4p h4p 1e12
rh4n o4n h4n 1e12
vh4p h4p cmref 0
vh4n h4n cmref 0
* INT3
xla4 vdd 0 o4p o4n la4p la4n pre pre rsthi vcm iba4 torrix_integrator
ila4 vdd iba4 10u
* damping cell reading x4, output held
xga vdd 0 o4p o4n gap gan ibga torrix_gm
iga vdd ibga 10u
vgap gap cmref 0
vgan gan cmref 0
* damping cell driving x4 with quiet inputs
xgb vdd 0 pre pre o4n o4p ibg torrix_gm
* estimate: comparator input 20 fF, multiplier and DAC outputs 30 fF a pin each
cl4p o4p 0 80f
cl4n o4n 0 80f

* starting point for the operating point, which does not converge at the slow corner without it
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(i1p)=0.6 v(i1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(i2p)=0.6 v(i2n)=0.6 v(o3p)=0.6 v(o3n)=0.6 v(i3p)=0.6 v(i3n)=0.6 v(o4p)=0.6 v(o4n)=0.6 v(i4p)=0.6 v(i4n)=0.6

.control
save all
ac dec 40 1 1g
let h1 = (v(o1p)-v(o1n))/(v(i1p)-v(i1n))
let g1 = vdb(h1)
let p1 = 180/pi*cph(h1)
let fu1 = 0
let a1 = 0
let pu1 = 0
meas ac fu1 when g1=0 fall=1 > /dev/null
meas ac a1 find g1 at=10 > /dev/null
meas ac pu1 find p1 at=fu1 > /dev/null
let h2 = (v(o2p)-v(o2n))/(v(i2p)-v(i2n))
let g2 = vdb(h2)
let p2 = 180/pi*cph(h2)
let fu2 = 0
let a2 = 0
let pu2 = 0
meas ac fu2 when g2=0 fall=1 > /dev/null
meas ac a2 find g2 at=10 > /dev/null
meas ac pu2 find p2 at=fu2 > /dev/null
let h3 = (v(o3p)-v(o3n))/(v(i3p)-v(i3n))
let g3 = vdb(h3)
let p3 = 180/pi*cph(h3)
let fu3 = 0
let a3 = 0
let pu3 = 0
meas ac fu3 when g3=0 fall=1 > /dev/null
meas ac a3 find g3 at=10 > /dev/null
meas ac pu3 find p3 at=fu3 > /dev/null
let h4 = (v(o4p)-v(o4n))/(v(i4p)-v(i4n))
let g4 = vdb(h4)
let p4 = 180/pi*cph(h4)
let fu4 = 0
let a4 = 0
let pu4 = 0
meas ac fu4 when g4=0 fall=1 > /dev/null
meas ac a4 find g4 at=10 > /dev/null
meas ac pu4 find p4 at=fu4 > /dev/null
set fu1v = "$&fu1"
set pu1v = "$&pu1"
set a1v = "$&a1"
set fu2v = "$&fu2"
set pu2v = "$&pu2"
set a2v = "$&a2"
set fu3v = "$&fu3"
set pu3v = "$&pu3"
set a3v = "$&a3"
set fu4v = "$&fu4"
set pu4v = "$&pu4"
set a4v = "$&a4"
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
if $fu1v > 0
  let x = 1e-6*$fu1v
  echo "unity_mhz = $&x"
  let x = abs(-90 - $pu1v)
  echo "excess_phase_deg = $&x"
  echo "dc_gain_db = $a1v"
  let x = gm1
  echo "gm_us = $&x"
else
  echo "INT1: unity-gain measure failed"
end
let gm2 = abs(real((i(vh2p)-i(vh2n))/2/(v(i2p)-v(i2n))))*1e6
if $fu2v > 0
  let x = 1e-6*$fu2v
  echo "unity_mhz = $&x"
  let x = abs(-90 - $pu2v)
  echo "excess_phase_deg = $&x"
  echo "dc_gain_db = $a2v"
  let x = gm2
  echo "gm_us = $&x"
else
  echo "INT2: unity-gain measure failed"
end
let gm3 = abs(real((i(vh3p)-i(vh3n))/2/(v(i3p)-v(i3n))))*1e6
if $fu3v > 0
  let x = 1e-6*$fu3v
  echo "unity_mhz = $&x"
  let x = abs(-90 - $pu3v)
  echo "excess_phase_deg = $&x"
  echo "dc_gain_db = $a3v"
  let x = gm3
  echo "gm_us = $&x"
else
  echo "INT3: unity-gain measure failed"
end
let gm4 = abs(real((i(vh4p)-i(vh4n))/2/(v(i4p)-v(i4n))))*1e6
if $fu4v > 0
  let x = 1e-6*$fu4v
  echo "unity_mhz = $&x"
  let x = abs(-90 - $pu4v)
  echo "excess_phase_deg = $&x"
  echo "dc_gain_db = $a4v"
  let x = gm4
  echo "gm_us = $&x"
else
  echo "INT4: unity-gain measure failed"
end
.endc
.end
