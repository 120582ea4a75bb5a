Torrix hold DAC transfer at 0.6 V outputs

* supply and 1 uA reference
Vdd vdd 0 {vdd}
Iref vdd idac 1u

* outputs held at 0.6 V
Vop outp 0 0.6
Von outn 0 0.6

* code steps, 2 us each: sign 1 then sign 0, codes 0 1 127 128 255
Vc0 c0s 0 PWL(0 0 2.000u 0 2.0001u {vdd} 6.000u {vdd} 6.0001u 0 8.000u 0 8.0001u {vdd} 10.000u {vdd} 10.0001u 0 12.000u 0 12.0001u {vdd} 16.000u {vdd} 16.0001u 0 18.000u 0 18.0001u {vdd})
Rc0 c0s code0 1k
Vc1 c1s 0 PWL(0 0 4.000u 0 4.0001u {vdd} 6.000u {vdd} 6.0001u 0 8.000u 0 8.0001u {vdd} 10.000u {vdd} 10.0001u 0 14.000u 0 14.0001u {vdd} 16.000u {vdd} 16.0001u 0 18.000u 0 18.0001u {vdd})
Rc1 c1s code1 1k
Vc2 c2s 0 PWL(0 0 4.000u 0 4.0001u {vdd} 6.000u {vdd} 6.0001u 0 8.000u 0 8.0001u {vdd} 10.000u {vdd} 10.0001u 0 14.000u 0 14.0001u {vdd} 16.000u {vdd} 16.0001u 0 18.000u 0 18.0001u {vdd})
Rc2 c2s code2 1k
Vc3 c3s 0 PWL(0 0 4.000u 0 4.0001u {vdd} 6.000u {vdd} 6.0001u 0 8.000u 0 8.0001u {vdd} 10.000u {vdd} 10.0001u 0 14.000u 0 14.0001u {vdd} 16.000u {vdd} 16.0001u 0 18.000u 0 18.0001u {vdd})
Rc3 c3s code3 1k
Vc4 c4s 0 PWL(0 0 4.000u 0 4.0001u {vdd} 6.000u {vdd} 6.0001u 0 8.000u 0 8.0001u {vdd} 10.000u {vdd} 10.0001u 0 14.000u 0 14.0001u {vdd} 16.000u {vdd} 16.0001u 0 18.000u 0 18.0001u {vdd})
Rc4 c4s code4 1k
Vc5 c5s 0 PWL(0 0 4.000u 0 4.0001u {vdd} 6.000u {vdd} 6.0001u 0 8.000u 0 8.0001u {vdd} 10.000u {vdd} 10.0001u 0 14.000u 0 14.0001u {vdd} 16.000u {vdd} 16.0001u 0 18.000u 0 18.0001u {vdd})
Rc5 c5s code5 1k
Vc6 c6s 0 PWL(0 0 4.000u 0 4.0001u {vdd} 6.000u {vdd} 6.0001u 0 8.000u 0 8.0001u {vdd} 10.000u {vdd} 10.0001u 0 14.000u 0 14.0001u {vdd} 16.000u {vdd} 16.0001u 0 18.000u 0 18.0001u {vdd})
Rc6 c6s code6 1k
Vc7 c7s 0 PWL(0 0 6.000u 0 6.0001u {vdd} 10.000u {vdd} 10.0001u 0 16.000u 0 16.0001u {vdd})
Rc7 c7s code7 1k
Vsg sgs 0 PWL(0 {vdd} 10.000u {vdd} 10.0001u 0)
Rsg sgs sign 1k

XDAC vdd 0 idac code0 code1 code2 code3 code4 code5 code6 code7 sign outp outn torrix_hold_dac

* second copy with its outputs 100 mV higher, for the output conductance
Iref2 vdd idac2 1u
Vop2 outp2 0 0.7
Von2 outn2 0 0.7
XDAC2 vdd 0 idac2 code0 code1 code2 code3 code4 code5 code6 code7 sign outp2 outn2 torrix_hold_dac

.control
set num_threads=1
tran 10n 20u 0 10n

* differential output current per slot, on a 10 ns grid
linearize i(Vop) i(Von) i(Vop2) i(Von2)
let idiff = (i(Vop)-i(Von))/2
let isum = i(Vop)+i(Von)
let isum2 = i(Vop2)+i(Von2)
let ip0 = mean(idiff[120,190])
let ip1 = mean(idiff[320,390])
let ip127 = mean(idiff[520,590])
let ip128 = mean(idiff[720,790])
let ip255 = mean(idiff[920,990])
let in0 = mean(idiff[1120,1190])
let in1 = mean(idiff[1320,1390])
let in127 = mean(idiff[1520,1590])
let in128 = mean(idiff[1720,1790])
let in255 = mean(idiff[1920,1990])

* figures in uA, nA and LSB
let lsb = (ip255-ip0)/255
let fs = 1e6*ip255
let lsbn = 1e9*lsb
let zero = 1e9*max(abs(ip0), abs(in0))
let d1 = max(abs((ip1-ip0)/lsb-1), abs((in1-in0)/lsb+1))
let d128 = max(abs((ip128-ip127)/lsb-1), abs((in128-in127)/lsb+1))
let dnl = max(d1, d128)

* conductance of the active output at full scale, either sign, and its leak in units of 1/A0 of INT4
let gp = abs(mean(isum2[920,990])-mean(isum[920,990]))/0.1
let gn = abs(mean(isum2[1920,1990])-mean(isum[1920,1990]))/0.1
let gout = 1e6*max(gp, gn)
let geps = max(gp, gn)/80e-6
echo "full_scale_ua = $&fs"
echo "lsb_na = $&lsbn"
echo "zero_na = $&zero"
echo "dnl_lsb = $&dnl"
echo "gout_us = $&gout"
echo "gout_eps = $&geps"
.endc
.end
