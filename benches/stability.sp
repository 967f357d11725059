* Loop stability bench
* The top level is built here from its leaves, as in ip/bazvi.sp, with Tian's probe between
* the push-pull output and X. Both probe sources are zero in the operating point, so the loop
* is never opened. Keep the instances and wire loads equal to ip/bazvi.sp.
* loop_gt<code>_vin<level>.txt holds each case's loop gain magnitude and phase, for the datasheet plot.
* The integrator makes the loop type 2 below crossover. Its zero fz is read where the loop's phase
* rises back through -135 degrees below crossover; the higher poles' lag is included there, so fz
* reads a little high, and the idle crossover's ratio to it a little low. A loop without the zero
* reads fz 0 and ratio 0.

.include harness_io.sp
.include harness_pins.sp

.param gtall=0 vin_level=1.5 vac=1 iac=0
.param gt0={gtall} gt1={gtall} gt2={gtall} gt3={gtall} gt4={gtall} zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc {vin_level}

* Converter with the probe
xmux VDD VSS VIN0 VIN1 VIN2 VREF SEL0 SEL1 inp bazvi_mux
xbias VDD VSS PD ib_amp ib_dac vcp vcn bazvi_bias
xamp VDD VSS PD inp X gp gn X ib_amp bazvi_amp
xmirror VDD VSS gp gn xpp IOUT vcp vcn bazvi_mirror
vstb X xpp dc 0 ac {vac}
istb 0 X dc 0 ac {iac}
xgain X VREF GT0 GT1 GT2 GT3 GT4 VDD VSS bazvi_gain
xdac X ZT0 ZT1 ZT2 ZT3 ZT4 ib_dac VDD VSS bazvi_dac
cw_gp gp VSS 10f
cw_gn gn VSS 10f
cw_x X VSS 15f
cw_vcp vcp VSS 10f
cw_vcn vcn VSS 10f
cw_ib_amp ib_amp VSS 10f
cw_ib_dac ib_dac VSS 10f
cw_iout IOUT VSS 10f
cw_inp inp VSS 5f

.control
set num_threads=1
save v(xpp) v(x) i(vstb)
let pm_worst = 1000
let ugf_lowest = 1e12
let pm_zero_worst = 1000
let pm_full_worst = 1000
let fz_highest = 0
let ratio_lowest = 1e12
foreach code 0 1
  foreach level 1.0 1.5 2.0
    * Inject a voltage in series, then a current into X
    alterparam gtall = $code
    alterparam vin_level = $level
    alterparam vac = 1
    alterparam iac = 0
    reset
    ac dec 40 100 100meg
    let tv = -v(xpp)/v(x)
    set voltage_run = $curplot
    alterparam vac = 0
    alterparam iac = 1
    reset
    ac dec 40 100 100meg
    let iprobe = -i(vstb)
    let ti = -iprobe/(iprobe + 1)

    * Combine both runs into the loop gain
    let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
    let loop_mag = abs(loop)
    let loop_phase = 180/pi*cph(loop)
    wrdata loop_gt{$code}_vin{$level}.txt loop_mag loop_phase
    meas ac ugf when loop_mag=1 fall=1
    meas ac phase_at_ugf find loop_phase at=ugf
    * Fold the phase into -360 to 0 degrees, since an unwrapped phase above 0 reads as a margin over 180
    let phase_folded = phase_at_ugf
    while phase_folded > 0
      let phase_folded = phase_folded - 360
    end
    while phase_folded <= -360
      let phase_folded = phase_folded + 360
    end
    let pm = 180 + phase_folded
    let ugf_khz = ugf/1e3
    echo "case gt_all_ones=$code vin=$level"
    print pm
    print ugf_khz
    if pm < pm_worst
      let pm_worst = pm
    end

    * Split the margin at zero and full scale, and read the zero at idle
    if $level = 1.5
      if pm < pm_zero_worst
        let pm_zero_worst = pm
      end
      * Read fz as 0 where the phase never rises back, as a loop without the zero gives
      let fz = 0
      meas ac fz when loop_phase=-135 rise=last from=1e3 to=ugf
      let fz_khz = fz/1e3
      let fz_ratio = 0
      if fz > 0
        let fz_ratio = ugf/fz
      end
      print fz_khz
      print fz_ratio
      if fz > fz_highest
        let fz_highest = fz
      end
      if fz_ratio < ratio_lowest
        let ratio_lowest = fz_ratio
      end
    else
      if pm < pm_full_worst
        let pm_full_worst = pm
      end
    end
    if ugf < ugf_lowest
      let ugf_lowest = ugf
    end
  end
end
let pm_deg = pm_worst
let ugf_lowest_khz = ugf_lowest/1e3
let pm_zero_deg = pm_zero_worst
let pm_full_deg = pm_full_worst
let fz_khz = fz_highest/1e3
let fz_ratio = ratio_lowest
print pm_deg
print ugf_lowest_khz
print pm_zero_deg
print pm_full_deg
print fz_khz
print fz_ratio
.endc
.end
