Torrix logic through d_cosim, smoke test

* supply level and stimuli through 1 kohm
Vhi hi 0 1.2
Vlo lo 0 0
Vclk clks 0 PULSE(0 1.2 50n 100p 100p 49.8n 100n)
Rclk clks clka 1k
Vrst rsts 0 PWL(0 0 300n 0 300.1n 1.2)
Rrst rsts rstna 1k

* bypass code +5, no exceedances
Abridge [clka rstna lo hi hi hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo] [d_clk d_rstn d_q5 d_byp d_bsg d_bc0 d_bc1 d_bc2 d_bc3 d_bc4 d_bc5 d_bc6 d_bc7 d_bf0 d_bf1 d_bf2 d_bf3 d_bf4 d_bf5 d_bf6 d_bf7] tobits
.model tobits adc_bridge in_low=0.6 in_high=0.6

* logic, vectors listed from their top bit as d_cosim expects
Adut [d_bf7 d_bf6 d_bf5 d_bf4 d_bf3 d_bf2 d_bf1 d_bf0 d_bc7 d_bc6 d_bc5 d_bc4 d_bc3 d_bc2 d_bc1 d_bc0 d_bsg d_byp d_q5 d_rstn d_clk] [d_val d_pre d_sgn d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] logic
.model logic d_cosim simulation="build/logic/torrix_logic.so"

* outputs back to volts
Aout [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_sgn d_pre d_val] [c0 c1 c2 c3 c4 c5 c6 c7 sgn pre val] tovolts
.model tovolts dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 1n 6u

* code, sign, preset and valid at 2 us and 6 us
meas tran pre_early find v(pre) at=1.5u
meas tran val_late find v(val) at=5.95u
meas tran pre_late find v(pre) at=5.95u
meas tran sgn_late find v(sgn) at=5.95u
meas tran b0 avg v(c0) from=5u to=6u
meas tran b1 avg v(c1) from=5u to=6u
meas tran b2 avg v(c2) from=5u to=6u
meas tran b3 avg v(c3) from=5u to=6u
meas tran b4 avg v(c4) from=5u to=6u
meas tran b5 avg v(c5) from=5u to=6u
meas tran b6 avg v(c6) from=5u to=6u
meas tran b7 avg v(c7) from=5u to=6u
let code_mean = (1*b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7)/1.2
echo "preset_early = $&pre_early"
echo "preset_late = $&pre_late"
echo "valid_late = $&val_late"
echo "sign_late = $&sgn_late"
echo "code_mean = $&code_mean"
.endc
.end
