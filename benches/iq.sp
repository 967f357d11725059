* Quiescent current bench
* The row holds idd_ua, with the zero-scale DAC at full code (z = +15), whose 7.5 uA flows
* into the ADC load. idd_zt0_ua repeats the run at z = 0 for the datasheet.

.include harness.sp

* Nominal gain code, zero-scale DAC at full code
.param ztall=1
.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0={ztall} zt1={ztall} zt2={ztall} zt3={ztall} zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc 1.5

.control
set num_threads=1
save i(vdd)
tran 200n 200u
meas tran idd_mean avg i(vdd) from=150u to=200u
let idd_ua = -idd_mean*1e6
print idd_ua

* Repeat at zero code
alterparam ztall=0
reset
tran 200n 200u
meas tran idd_zt0_mean avg i(vdd) from=150u to=200u
let idd_zt0_ua = -idd_zt0_mean*1e6
print idd_zt0_ua
.endc
.end
