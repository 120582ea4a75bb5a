* Torrix integrator common-mode loop testbench
.include $ROOT/cells/torrix_multiplier.sp

* capacitor sides and leak segments, as set on the instances in torrix_core
.param wc1=10.02u wc4=8.2u lk=400u lk4=760u

* supplies and bias
vdd vdd 0 {vdd}
xbias vdd 0 vcm ib1 ib2 ib3 ib4 ibg ibt ibm ibd torrix_bias
.subckt biasdiode a vss
xm a a vss vss sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
.ends
xd2 ib2 0 biasdiode
xd3 ib3 0 biasdiode

* copies of the bias outputs for the extra cells
vst ibt ibts 0
vsm ibm ibms 0
vs1 ib1 ib1s 0

* common-mode copy with the test signal on top
* The CMFB pairs compare each output with vcm through matched devices, so the
* closed-loop response T from vcm to the output common mode gives the loop gain
* as T/(1-T) without opening the loop inside the cell.
vac ac 0 dc 0 ac 1
ecm cmref 0 vcm 0 1
ecmt cmt ac cmref 0 1
rpre cmref pre 1k
vlo lo 0 0
rlo lo rstlo 1k
vhi hi 0 {vdd}
rhi hi rsthi 1k

* comparator clocks held low, in the reset phase
rclk lo clk 1k

* light position: INT1 driving the tanh cell, CMP1 and CMP5
rs1p pre c1p 1k
rs1n pre c1n 1k
cb1p c1p i1p 1
cb1n c1n i1n 1
bf1p f1p 0 v=v(cmref)+(v(o1n)-v(o1p))/2
bf1n f1n 0 v=v(cmref)-(v(o1n)-v(o1p))/2
lf1p f1p i1p 1e9
lf1n f1n i1n 1e9
xint1 vdd 0 i1p i1n o1p o1n pre pre rstlo cmt ib1s torrix_integrator wcap={wc1} lleak={lk}
xt1 vdd 0 o1p o1n ibts t1a t1b t1c t1d torrix_tanh
xm1 vdd 0 pre pre t1a t1b t1c t1d m1p m1n ibms lo lo lo lo lo lo lo torrix_multiplier
vm1p m1p cmref 0
vm1n m1n cmref 0
xc1 vdd 0 clk o1p o1n pre pre q1 torrix_comparator
xc5 vdd 0 clk o1p o1n pre pre q5 torrix_comparator_hold

* heavy position: INT4 with INT3, the damping cell, the multiplier output, the hold DAC and CMP4
rs4p pre c4p 1k
rs4n pre c4n 1k
cb4p c4p i4p 1
cb4n c4n i4n 1
bf4p f4p 0 v=v(cmref)+(v(o4n)-v(o4p))/2
bf4n f4n 0 v=v(cmref)-(v(o4n)-v(o4p))/2
lf4p f4p i4p 1e9
lf4n f4n i4n 1e9
xint4 vdd 0 i4p i4n o4p o4n pre pre rstlo cmt ib4 torrix_integrator wcap={wc4} lleak={lk4}
xla4 vdd 0 o4p o4n la4p la4n pre pre rsthi vcm iba4 torrix_integrator
fla4 vdd iba4 vs1 1
xdamp vdd 0 o4n o4p o4p o4n ibg torrix_gm
xt4 vdd 0 pre pre ibt4 t4a t4b t4c t4d torrix_tanh
ftb4 vdd ibt4 vst 1
xm4 vdd 0 pre pre t4a t4b t4c t4d o4p o4n ibm4 lo lo lo lo lo lo lo torrix_multiplier
fmb4 vdd ibm4 vsm 1
xdac vdd 0 ibd lo lo lo lo lo lo lo lo lo o4p o4n torrix_hold_dac
xc4 vdd 0 clk o4p o4n pre pre q4 torrix_comparator_hold

.control
set num_threads=1
save all
ac dec 40 10 10g
let t1 = (v(o1p)+v(o1n))/2/v(ac)
let t4 = (v(o4p)+v(o4n))/2/v(ac)
let l1 = t1/(1-t1)
let l4 = t4/(1-t4)
let g1 = vdb(l1)
let g4 = vdb(l4)
let p1 = 180/pi*cph(l1)
let p4 = 180/pi*cph(l4)
let fu1 = 0
let fu4 = 0
let pu1 = -999
let pu4 = -999
meas ac fu1 when g1=0 fall=1 > /dev/null
meas ac fu4 when g4=0 fall=1 > /dev/null
meas ac pu1 find p1 at=fu1 > /dev/null
meas ac pu4 find p4 at=fu4 > /dev/null

* report each position
if fu1 > 0
  let x = 180 + pu1
  echo "phase_margin_deg = $&x"
  let x = fu1*1e-6
  echo "cm_unity_mhz = $&x"
else
  echo "INT1 position: loop-gain crossing not found"
end
if fu4 > 0
  let x = 180 + pu4
  echo "phase_margin_deg = $&x"
  let x = fu4*1e-6
  echo "cm_unity_mhz = $&x"
else
  echo "INT4 position: loop-gain crossing not found"
end
let x = vdb(l1)
let x0 = x[0]
echo "cm loop gain at 10 Hz, INT1 position: $&x0 dB"
.endc
.end
