* Channel-select bench
* VIN0, VIN1 and VIN2 at 1.0, 1.75 and 2.0 V, nominal codes. Each select code's IOUT is held
* against 200 uA/V times its own input's distance from 1.5 V; code 3 parks on VREF.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc 1.0
vin1_drive vin1_drive 0 dc 1.75
vin2_drive vin2_drive 0 dc 2.0
.param s0=0 s1=0
esel0 SEL0 0 VDD 0 {s0}
esel1 SEL1 0 VDD 0 {s1}
vpd PD 0 0

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vam)
let selected = vector(4)
let selected[0] = 1.0
let selected[1] = 1.75
let selected[2] = 2.0
let selected[3] = 1.5
let errors = vector(4)
let code = 0
foreach bits 00 01 10 11
  * Set SEL1 and SEL0 from the code's bits
  if code = 0
    alterparam s1=0
    alterparam s0=0
  end
  if code = 1
    alterparam s1=0
    alterparam s0=1
  end
  if code = 2
    alterparam s1=1
    alterparam s0=0
  end
  if code = 3
    alterparam s1=1
    alterparam s0=1
  end
  reset
  op
  let iout_ua = i(vam)*1e6
  let ideal_ua = 200*(selected[code] - 1.5)
  let errors[code] = abs(iout_ua - ideal_ua)
  echo "select_iout_code{$bits}_ua = $&iout_ua"
  let code = code + 1
end
let select_error_ua = vecmax(errors)
print select_error_ua
.endc
.end
