* Channel crosstalk bench
* VIN0 selected at 1.5 V; VIN1 and VIN2 carry the same 25 kHz, 1.0 to 2.0 V sine, in phase.
* benches/crosstalk.py reads the peak deviation of IOUT over the whole periods after the first.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc 1.5
vin1_drive vin1_drive 0 dc 1.5 sin(1.5 0.5 25k)
vin2_drive vin2_drive 0 dc 1.5 sin(1.5 0.5 25k)
vsel0 SEL0 0 0
vsel1 SEL1 0 0
vpd PD 0 0

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam)
tran 50n 120u 0 100n
wrdata crosstalk.txt i(vam)
.endc
.end
