* Wake-up bench
* At VIN0 = 1.0 V, then 2.0 V, with the nominal codes: VDD ramps from 0 V in 10 us with PD
* high, PD falls at 15 us, and a 0.5 us PD pulse follows at 85 us while running. PD edges
* take 50 ns. A short run at each level then starts from the operating point with VDD up and
* PD low, and gives the running IOUT that a wake-up must return to. benches/wake.py measures
* both wake-ups from the waveforms written here.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
.param level=1.0 running=0

* Ramp VDD from 0 V, or hold it up from the start for the running reference
vdd VDD 0 pwl(0 {running * vdd} 10u {vdd})
vin_drive vin_drive 0 dc {level}
vin1_drive vin1_drive 0 1.5
vin2_drive vin2_drive 0 1.5
vsel0 SEL0 0 0
vsel1 SEL1 0 0

* PD follows VDD while high, so it is high from the first moment of the ramp
* The running reference holds PD low.
vpdc pdc 0 pwl(0 1 15u 1 15.05u 0 85u 0 85.05u 1 85.55u 1 85.6u 0)
bpd PD 0 v = v(VDD) * v(pdc) * (1 - running)

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam)
* Wake at 1.0 V, then run from the operating point
tran 50n 160u 0 50n uic
wrdata wake_1v0.txt i(vam)
alterparam running=1
reset
tran 50n 4u 0 50n
wrdata wake_run_1v0.txt i(vam)
* Repeat at 2.0 V
alterparam level=2.0
alterparam running=0
reset
tran 50n 160u 0 50n uic
wrdata wake_2v0.txt i(vam)
alterparam running=1
reset
tran 50n 4u 0 50n
wrdata wake_run_2v0.txt i(vam)
.endc
.end
