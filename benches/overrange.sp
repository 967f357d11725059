* Over-range recovery bench
* Nominal codes, SEL = 0, PD = 0, VIN1 and VIN2 at 1.5 V. VIN0 starts at 1.5 V from the
* operating point, steps to 2.1 V at 10 us (0.1 V past the range) and back at 30 us, to 0.9 V
* at 60 us and back at 80 us, then to 1.0 V at 110 us and to 2.0 V at 140 us, a full-scale
* step; the record ends at 170 us, and each edge takes 50 ns. A short run then starts from
* the operating point at 2.0 V and gives the running IOUT that the step must reach.
* benches/overrange.py measures the three recoveries from the waveforms written here.

.include ../ip/bazvi.sp
.include harness_io.sp
.include harness_pins.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
.param hold_2v0=0
vdd VDD 0 {vdd}

* Drive the over-range sequence, or hold 2.0 V for the running reference
vseq vseq 0 pwl(0 1.5 10u 1.5 10.05u 2.1 30u 2.1 30.05u 1.5 60u 1.5 60.05u 0.9 80u 0.9 80.05u 1.5
+ 110u 1.5 110.05u 1.0 140u 1.0 140.05u 2.0)
bvin vin_drive 0 v = v(vseq) * (1 - hold_2v0) + 2.0 * hold_2v0

* Keep trapezoidal integration: gear gives the same figures here within 0.01 %.
xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam) v(vin_drive)
tran 20n 170u 0 20n
wrdata overrange.txt i(vam) v(vin_drive)
* Run at 2.0 V from the operating point
alterparam hold_2v0=1
reset
tran 20n 4u 0 20n
wrdata overrange_run_2v0.txt i(vam)
.endc
.end
