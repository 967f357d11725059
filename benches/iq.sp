* Quiescent current bench

.include harness.sp

* Nominal gain code, zero-scale DAC at full code (z = +15)
.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=1 zt1=1 zt2=1 zt3=1 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc 1.5

.control
set num_threads=1
tran 200n 200u
meas tran idd_mean avg i(vdd) from=150u to=200u
let idd_ua = -idd_mean*1e6
print idd_ua
.endc
.end
