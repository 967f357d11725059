* Converter bench harness
* A deck that includes this defines vin_drive (its input source), the supply VDD and the
* code parameters gt0..gt4 and zt0..zt4 (1 for a pin at VDD).

.include ../ip/bazvi.sp
.include harness_io.sp

* Converter
xdut VDD VSS VIN VREF IOUT GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi
