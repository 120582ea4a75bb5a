Torrix hold comparator offset against the 180 mV threshold

* supplies
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}

* clock, 10 MHz with 100 ps edges through 100 ohm as in the whole circuit
Vclk clks 0 PULSE(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclk clks clk 100
Cclk clk 0 20f

* offset ramp, 155 mV to 205 mV and back at 0.4 mV a decision
Vinp inps 0 PWL(0 0.6775 1u 0.6775 13.5u 0.7025 26u 0.6775)
Vinn inns 0 PWL(0 0.5225 1u 0.5225 13.5u 0.4975 26u 0.5225)
Rinp inps inp 1k
Rinn inns inn 1k
* threshold x_th = 0.45 at V_u = 0.4 V
Vrefp refps 0 0.69
Vrefn refns 0 0.51
Rrefp refps refp 1k
Rrefn refns refn 1k
XC1 vdd1 0 clk inp inn refp refn q torrix_comparator_hold
Cq q 0 5f

* kick bench: 0.8 pF state nodes fed through 1 Mohm, 20 mV above the threshold
* A node held at the threshold left the latch metastable at every decision and stalled the timestep.
Vkp kps 0 0.70
Vkn kns 0 0.50
Rkp kps kp 1meg
Rkn kns kn 1meg
Ckp kp 0 0.8p
Ckn kn 0 0.8p
XC2 vdd2 0 clk kp kn refp refn qk torrix_comparator_hold
Cqk qk 0 5f

.control
set num_threads=1
tran 0.2n 26u 0 1n

* threshold crossing up and down
meas tran tup when v(q)=0.6 rise=1 td=1.5u
meas tran tdown when v(q)=0.6 fall=1 td=13.5u
let vdiff = v(inp)-v(inn)
meas tran vup find vdiff at=$&tup
meas tran vdown find vdiff at=$&tdown
let offset = 1e3*((vup+vdown)/2-0.18)

* kick in one decision on each loaded node
meas tran kp0 find v(kp) at=5.045u
meas tran kn0 find v(kn) at=5.045u
meas tran kpmax max v(kp) from=5.045u to=5.145u
meas tran kpmin min v(kp) from=5.045u to=5.145u
meas tran knmax max v(kn) from=5.045u to=5.145u
meas tran knmin min v(kn) from=5.045u to=5.145u
let kick = 1e3*max(max(abs(kpmax-kp0), abs(kpmin-kp0)), max(abs(knmax-kn0), abs(knmin-kn0)))

* mean supply current over twenty cycles
meas tran iavg avg i(Vdd1) from=3.05u to=5.05u
let idd = -1e6*iavg

echo "offset_mv = $&offset"
echo "kick_mv = $&kick"
echo "idd_ua = $&idd"
.endc
.end
