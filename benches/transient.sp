Torrix whole-circuit transient, 10 us from a preset at a fixed hold code

.include $ROOT/cells/torrix_multiplier.sp
.include $ROOT/cells/torrix_core.sp
.include $ROOT/cells/torrix.sp

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clks clk 100

* preset for the first microsecond
vrst rsts 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rrst rsts rst 1k

* presets and references around the common mode, x2 at 2 mV
ecm cm 0 xdut.vcm 0 1
rpx cm pre 1k
vp2p pre p2p 1m
vp2n p2n pre 1m
rref cm ref 1k
vth5 th5 ref 80m

* hold and trim codes zero
vlo lo 0 0
rlo lo codelo 1k

xdut vdd 0 clk rst rst pre pre p2p p2n pre pre pre pre
+ ref ref ref ref ref ref ref ref th5 ref
+ codelo codelo codelo codelo codelo codelo codelo codelo codelo
+ codelo codelo codelo codelo codelo codelo codelo
+ q1 q2 q3 q4 q5 torrix

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) i(vdd)
tran 0.5n 10u
meas tran idd_avg avg i(vdd) from=2u to=10u
let x = -1e6 * idd_avg
echo "idd_ua = $&x"
let x1 = v(xdut.x1p) - v(xdut.x1n)
meas tran x1_max max x1 from=1u to=10u
meas tran x1_min min x1 from=1u to=10u
let x = 1e3 * (x1_max - x1_min)
echo "x1_swing_mv = $&x"
.endc
.end
