* Channel-switch bench
* VIN0 at 1.0 V and VIN1 at 2.0 V, VIN2 at 1.5 V, nominal codes. SEL0 rises at 5 us (channel
* 0 to 1) and falls at 35 us (back to 0), each edge 50 ns. A short run then starts from the
* operating point on channel 1 and gives its running IOUT; channel 0's is the level before the
* first edge. benches/channel.py measures both changes from the waveforms written here.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
.param hold_ch1=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc 1.0
vin1_drive vin1_drive 0 dc 2.0
vin2_drive vin2_drive 0 dc 1.5

* Step SEL0 up and back; the channel 1 reference holds it high throughout
vselc selc 0 pwl(0 0 5u 0 5.05u 1 35u 1 35.05u 0)
bsel0 SEL0 0 v = v(VDD) * max(v(selc), hold_ch1)
vsel1 SEL1 0 0
vpd PD 0 0

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam)
tran 20n 65u 0 20n
wrdata channel.txt i(vam)
* Run on channel 1 from the operating point
alterparam hold_ch1=1
reset
tran 20n 4u 0 20n
wrdata channel_run_ch1.txt i(vam)
.endc
.end
