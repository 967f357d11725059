* Mode sequences bench
* Three pin sequences that a SoC can get wrong, one after the other in one transient, nominal
* codes, every pin edge 50 ns. benches/modes.py measures them from the waveforms written here.
*   Select during power-down: running on VIN0 = 1.0 V, PD rises at 5 us, SEL goes 0 to 1
*   (VIN1 = 2.0 V) at 15 us, PD falls at 25 us.
*   Power-down repeated during wake-up: SEL back to 0 with VIN0 stepped to 2.0 V at 65 us;
*   PD high for 0.5 us from 75 us, falls at 75.55 us, high again from 78.55 us and falls for
*   good at 79.1 us, before the first wake-up ends.
*   Select repeated before settling: VIN0 back to 1.0 V at 120 us; SEL goes 0 to 1 at 130 us
*   and 1 to 2 (VIN2 = 1.5 V) at 131 us.
* Two short runs then start from the operating point on VIN1 and on VIN2, with PD low, and
* give the running IOUT that the first wake-up and the last select must reach.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
.param ref1=0 ref2=0
vdd VDD 0 {vdd}

* Drive the inputs; VIN0 is at 2.0 V for the second sequence alone
vin_drive vin_drive 0 pwl(0 1.0 65u 1.0 65.05u 2.0 120u 2.0 120.05u 1.0)
vin1_drive vin1_drive 0 dc 2.0
vin2_drive vin2_drive 0 dc 1.5

* Step the select code 0, 1, 0, 1, 2
* SEL0 and SEL1 swap at 131 us in the same 50 ns, as a SoC's register write does. The
* references hold code 1 (ref1) or code 2 (ref2) throughout.
vsel0c sel0c 0 pwl(0 0 15u 0 15.05u 1 65u 1 65.05u 0 130u 0 130.05u 1 131u 1 131.05u 0)
vsel1c sel1c 0 pwl(0 0 131u 0 131.05u 1)
bsel0 SEL0 0 v = v(VDD) * (v(sel0c) * (1 - ref1 - ref2) + ref1)
bsel1 SEL1 0 v = v(VDD) * (v(sel1c) * (1 - ref1 - ref2) + ref2)

* Drive PD from VDD while high; the references hold it low
vpdc pdc 0 pwl(0 0 5u 0 5.05u 1 25u 1 25.05u 0 75u 0 75.05u 1 75.55u 1 75.6u 0 78.55u 0 78.6u 1 79.1u 1 79.15u 0)
bpd PD 0 v = v(VDD) * v(pdc) * (1 - ref1 - ref2)

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam) v(PD) v(SEL0) v(SEL1) v(vin_drive)
tran 20n 165u 0 20n
wrdata modes.txt i(vam) v(PD) v(SEL0) v(SEL1) v(vin_drive)
* Run on VIN1, then on VIN2, from the operating point
alterparam ref1=1
reset
tran 20n 4u 0 20n
wrdata modes_run_vin1.txt i(vam)
alterparam ref1=0
alterparam ref2=1
reset
tran 20n 4u 0 20n
wrdata modes_run_vin2.txt i(vam)
.endc
.end
