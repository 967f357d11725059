* Wake-up bench
* At VIN0 = 1.0 V, then 2.0 V, with the nominal codes: VDD ramps from 0 V in 10 us with PD
* high, PD falls at 15 us, and a 0.5 us PD pulse follows at 85 us while running. PD edges
* take 50 ns. benches/wake.py measures both wake-ups from the waveforms written here.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
.param level=1.0
vdd VDD 0 pwl(0 0 10u {vdd})
vin_drive vin_drive 0 dc {level}
vin1_drive vin1_drive 0 1.5
vin2_drive vin2_drive 0 1.5
vsel0 SEL0 0 0
vsel1 SEL1 0 0

* PD follows VDD while high, so it is high from the first moment of the ramp
vpdc pdc 0 pwl(0 1 15u 1 15.05u 0 85u 0 85.05u 1 85.55u 1 85.6u 0)
bpd PD 0 v = v(VDD) * v(pdc)

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam)
tran 50n 160u 0 50n uic
wrdata wake_1v0.txt i(vam)
alterparam level=2.0
reset
tran 50n 160u 0 50n uic
wrdata wake_2v0.txt i(vam)
.endc
.end
