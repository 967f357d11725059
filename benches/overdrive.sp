* Overdrive-recovery bench
* Nominal codes, VIN1 at 1.0 V and VIN0 at VDD, VIN2 at 1.5 V. The converter runs on channel
* 1 from the operating point, which gives the running IOUT at 1.0 V. SEL0 falls at 5 us
* (channel 1 to 0) and holds VIN0 at VDD on the amplifier for 100 us, then rises at 105 us
* (back to channel 1), each edge 50 ns. benches/overdrive.py measures the recovery from the
* waveform written here.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc {vdd}
vin1_drive vin1_drive 0 dc 1.0
vin2_drive vin2_drive 0 dc 1.5

* Select channel 1, then channel 0 for the overdrive, then channel 1 again
vsel0 SEL0 0 pwl(0 {vdd} 5u {vdd} 5.05u 0 105u 0 105.05u {vdd})
vsel1 SEL1 0 0
vpd PD 0 0

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam) v(SEL0)
tran 20n 145u 0 20n
wrdata overdrive.txt i(vam) v(SEL0)
.endc
.end
