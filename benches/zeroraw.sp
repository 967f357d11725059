* Untrimmed zero-scale bench

.include harness.sp

* Nominal codes: GT = 13, ZT = 0
.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc 1.5

.control
set num_threads=1
op
let zs_raw_ua = i(vam)*1e6
print zs_raw_ua
.endc
.end
