* Channel-switch bench
* VIN0 at 1.0 V and VIN1 at 2.0 V, VIN2 at 1.5 V, nominal codes. SEL0 rises at 5 us (channel
* 0 to 1) and falls at 35 us (back to 0), each edge 50 ns. benches/channel.py measures both
* changes from the waveform written here.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc 1.0
vin1_drive vin1_drive 0 dc 2.0
vin2_drive vin2_drive 0 dc 1.5
vsel0 SEL0 0 pwl(0 0 5u 0 5.05u {vdd} 35u {vdd} 35.05u 0)
vsel1 SEL1 0 0
vpd PD 0 0

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam)
tran 20n 65u 0 20n
wrdata channel.txt i(vam)
.endc
.end
