* Output noise bench
* A linear sweep is used because a decade sweep stops short of 25 kHz.
* GT = 0 is the lowest resistance and so the highest gain from every noise source to IOUT.
* benches/noise.py sums the gain resistors' own share from the per-device totals written here.
* noise_spectrum.txt holds the output noise density across the 5 kohm load, for the datasheet plot.

.include harness.sp

* Lowest gain code, zero-scale DAC at full code (z = +15)
.param gt0=0 gt1=0 gt2=0 gt3=0 gt4=0 zt0=1 zt1=1 zt2=1 zt3=1 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc 1.5 ac 1

.control
set num_threads=1
noise v(iout_load) vin_drive lin 2500 10 25k 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let noise_na = onoise_total/5k*1e9
print noise_na
print all > noise_parts.txt
.endc
.end
