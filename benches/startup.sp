* Torrix bias start-up testbench

* supply ramp, 0 to vdd in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 vcm ib1 ib2 ib3 ib4 ibg ibt ibm ibd torrix_bias

* consumers
vm1 ib1 ib1m 0
xint1 vdd 0 vcm vcm o1p o1n vcm vcm hi vcm ib1m torrix_integrator
xint2 vdd 0 vcm vcm o2p o2n vcm vcm hi vcm ib2 torrix_integrator
xint3 vdd 0 vcm vcm o3p o3n vcm vcm hi vcm ib3 torrix_integrator
xint4 vdd 0 vcm vcm o4p o4n vcm vcm hi vcm ib4 torrix_integrator
xgm vdd 0 vcm vcm o4n o4p ibg torrix_gm
* NMOS diodes stand in for the tanh cell, multiplier and DAC
xdt ibt 0 biasdiode
xdm ibm 0 biasdiode
xdd ibd 0 biasdiode
.subckt biasdiode a vss
xm a a vss vss sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
.ends

* reset held asserted through the ramp
rhi vdd hi 1k

.control
save i(vm1) v(vdd) v(vcm)
tran 5n 20u
let ib = i(vm1)
let ifin = ib[length(ib)-1]
let t90 = 9u
if ifin < 1u
  echo "bias current stays below 1 uA"
else
  let err = abs(ib/ifin - 1)
  let tset = 0
  meas tran tset when err=0.05 cross=LAST > /dev/null
  if tset > 0
    let x = (tset - t90)*1e6
    let xr = tset*1e6
    echo "last 5 % crossing at $&xr us"
    if x < 0
      let x = 0
    end
    echo "settle_us = $&x"
  else
    echo "settling crossing not found"
  end
  let x = ifin*1e6
  echo "final bias current $&x uA"
end
.endc
.end
