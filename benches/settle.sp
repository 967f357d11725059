* Settling bench
* Steps of 0.1 V up and down at 1.0, 1.45 and 1.9 V, 20 us apart, at GT = 0 and GT = 31.
* benches/settle.py measures each step from the waveforms written here.

.include harness.sp

.param gtall=0
.param gt0={gtall} gt1={gtall} gt2={gtall} gt3={gtall} gt4={gtall} zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 pwl(0 1.0 20u 1.0 20.05u 1.1 40u 1.1 40.05u 1.0 60u 1.0 60.05u 1.45
+ 80u 1.45 80.05u 1.55 100u 1.55 100.05u 1.45 120u 1.45 120.05u 1.9 140u 1.9 140.05u 2.0
+ 160u 2.0 160.05u 1.9 180u 1.9)

.control
set num_threads=1
save i(vam)
tran 20n 180u 0 20n
wrdata settle_gt0.txt i(vam)
alterparam gtall=1
reset
tran 20n 180u 0 20n
wrdata settle_gt31.txt i(vam)
.endc
.end
