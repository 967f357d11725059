* Power-down bench
* With every input at 1.0 V, then at 2.0 V, and the nominal codes, the converter runs for
* 20 us, PD rises (50 ns edge), and the supply current and IOUT are read from 150 to 200 us
* after it. Both figures sit near the simulator's gmin floor in a correct design.

.include ../ip/bazvi.sp
.include harness_io.sp

.param gt0=1 gt1=0 gt2=1 gt3=1 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
.param level=1.0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc {level}
vin1_drive vin1_drive 0 dc {level}
vin2_drive vin2_drive 0 dc {level}
vsel0 SEL0 0 0
vsel1 SEL1 0 0
vpd PD 0 pwl(0 0 20u 0 20.05u {vdd})

* Use gear: trapezoidal steps ring from sign to sign on the nA currents of power-down
.option method=gear

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1
save i(vdd) i(vam)
let idd_worst = 0
let iout_worst = 0
let run_least = 1e9
foreach level 1.0 2.0
  alterparam level=$level
  reset
  tran 0.1u 220u 0 0.2u
  * Check that the converter ran before PD rose
  meas tran idd_run avg i(vdd) from=15u to=20u
  meas tran idd_pd avg i(vdd) from=170u to=220u
  meas tran iout_hi max i(vam) from=170u to=220u
  meas tran iout_lo min i(vam) from=170u to=220u
  let run_ua = -idd_run*1e6
  let pd_ua = abs(idd_pd)*1e6
  let out_ua = max(abs(iout_hi), abs(iout_lo))*1e6
  echo "case vin=$level: running $&run_ua uA, powered down $&pd_ua uA, |IOUT| $&out_ua uA"
  if pd_ua > idd_worst
    let idd_worst = pd_ua
  end
  if out_ua > iout_worst
    let iout_worst = out_ua
  end
  if run_ua < run_least
    let run_least = run_ua
  end
end
let pd_idd_ua = idd_worst
let pd_iout_ua = iout_worst
let run_idd_ua = run_least
print pd_idd_ua
print pd_iout_ua
print run_idd_ua
.endc
.end
