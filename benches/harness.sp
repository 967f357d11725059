* Converter bench harness
* A deck that includes this defines vin_drive (its input source on VIN0), the supply VDD and
* the code parameters gt0..gt4 and zt0..zt4 (1 for a pin at VDD). Channel 0 is selected and
* the converter runs.

.include ../ip/bazvi.sp
.include harness_io.sp
.include harness_pins.sp

* Converter
xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi
