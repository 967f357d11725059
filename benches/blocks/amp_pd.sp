* Amplifier power-down bench
* Close the loop as in amp.sp, start in power-down with the IB stand-in off, wake at 20 us,
* power down again at 60 us while running. Prints GP, GN, vbfp and vbfn and the block's supply
* current in both power-downs, the second 150 to 200 us after PD rises, as the powerdown_current
* row reads the converter, and the time from the PD edge until X holds VIN within 1 mV.

* Supplies; amplifier and mirror on their own sources
vdda VDDA 0 {vdd}
vddm VDDM 0 {vdd}
vss VSS 0 0

* PD with 50 ns edges: high from the start, low at 20 us, high again at 60 us
vpd PD 0 pwl(0 {vdd} 20u {vdd} 20.05u 0 60u 0 60.05u {vdd})

* Stand-in for the bias block: IB sink off and IB held at VDD while PD is high
iib IB VSS pwl(0 0 20u 0 20.05u 1.5u 60u 1.5u 60.05u 0)
sib IB VDDA PD 0 swib
.model swib sw(vt={vdd/2} vh=0.1 ron=10k roff=1e15)
vcp VCP 0 {vdd-1.83}
vcn VCN 0 1.52

* Stand-ins for the reference and the ADC input
vref REF 0 1.5
vout IOUT 0 1.65

* Input through 10 kohm
.param vin_level=2.0
vin VIN 0 {vin_level}
rin VIN INP 10k

* Amplifier, mirror and gain resistor (l=432: about 100 kohm at nominal sheet)
xamp VDDA VSS PD INP X GP GN X IB bazvi_amp
xmir VDDM VSS GP GN X IOUT VCP VCN bazvi_mirror
xr X REF VSS sky130_fd_pr__res_high_po w=1.41 l=432

.control
set num_threads=1
save v(gp) v(gn) v(x) v(xamp.vbfp) v(xamp.vbfn) i(vdda) i(vddm) i(vpd)
foreach level 1.0 2.0
  alterparam vin_level = $level
  reset
  tran 20n 260u
  let mv = $level*1000
  * Read the first power-down over its last 5 us, the second 150 to 200 us after PD rises
  meas tran gp_a avg v(gp) from=15u to=20u
  meas tran gn_a avg v(gn) from=15u to=20u
  meas tran vbfp_a avg v(xamp.vbfp) from=15u to=20u
  meas tran vbfn_a avg v(xamp.vbfn) from=15u to=20u
  meas tran iamp_a avg i(vdda) from=15u to=20u
  meas tran imir_a avg i(vddm) from=15u to=20u
  meas tran gp_b avg v(gp) from=210u to=260u
  meas tran gn_b avg v(gn) from=210u to=260u
  meas tran vbfp_b avg v(xamp.vbfp) from=210u to=260u
  meas tran vbfn_b avg v(xamp.vbfn) from=210u to=260u
  meas tran iamp_b avg i(vdda) from=210u to=260u
  meas tran imir_b avg i(vddm) from=210u to=260u
  * Print the gate clamps as distances from their rails
  let vdd_v = v(vdda)[0]
  let gp_drop_mv = (vdd_v - min(gp_a, gp_b))*1e3
  let vbfp_drop_mv = (vdd_v - min(vbfp_a, vbfp_b))*1e3
  let gn_mv = max(gn_a, gn_b)*1e3
  let vbfn_mv = max(vbfn_a, vbfn_b)*1e3
  let i_amp_pd_na = -min(iamp_a, iamp_b)*1e9
  let i_mir_pd_na = -min(imir_a, imir_b)*1e9
  echo "gp_drop_mv_vin{$&mv}mv = $&gp_drop_mv"
  echo "vbfp_drop_mv_vin{$&mv}mv = $&vbfp_drop_mv"
  echo "gn_mv_vin{$&mv}mv = $&gn_mv"
  echo "vbfn_mv_vin{$&mv}mv = $&vbfn_mv"
  echo "i_amp_pd_na_vin{$&mv}mv = $&i_amp_pd_na"
  echo "i_mir_pd_na_vin{$&mv}mv = $&i_mir_pd_na"
  * Time the wake from the PD edge until X stays within 1 mV of VIN
  let err = abs(v(x) - $level)
  meas tran t_wake when err=1m cross=last from=20u to=60u
  let wake_us = t_wake*1e6 - 20
  echo "wake_us_vin{$&mv}mv = $&wake_us"
  * Check that the loop settled before the second power-down
  meas tran x_run avg v(x) from=55u to=60u
  let dvx_mv = (x_run - $level)*1e3
  echo "dvx_run_mv_vin{$&mv}mv = $&dvx_mv"
end
.endc
.end
