* Start-up bench
* VDD ramps from 0 V in 10 us, then in 1 ms, with VIN at 2.0 V and the nominal codes.
* benches/startup.py measures both from the waveforms written here.

.include harness.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
.param ramp=10u
vdd VDD 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
vin_drive vin_drive 0 dc 2.0

.control
set num_threads=1
save v(vdd) i(vam)
tran 50n 200u 0 50n uic
wrdata startup_10us.txt v(vdd) i(vam)
alterparam ramp=1m
reset
tran 1u 1.2m 0 1u uic
wrdata startup_1ms.txt v(vdd) i(vam)
.endc
.end
