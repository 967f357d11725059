* Amplifier headroom bench
* The whole converter, built from its leaves as in ip/bazvi.sp, at VIN = 1.0, 1.5 and 2.0 V and
* GT = 0 and 31 (z = 0). Prints VDS - VDSAT (VSD - |VDSAT| for PMOS) of every amplifier device in
* the signal path as <device>_margin, the worst of the six cases, and the worst of all as
* amp_margin. Parallel units share their nets, so one unit stands for each group.
* Run it with --schematic: the probes name the schematic's devices, which extraction renames.

.include ../harness_io.sp
.include ../harness_pins.sp

.param gtall=0 vin_level=1.5
.param gt0={gtall} gt1={gtall} gt2={gtall} gt3={gtall} gt4={gtall} zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vin_drive vin_drive 0 dc {vin_level}

* Converter from its leaves, PD held low
xmux VDD VSS VIN0 VIN1 VIN2 VREF SEL0 SEL1 inp bazvi_mux
xbias VDD VSS PD ib_amp ib_dac vcp vcn bazvi_bias
xamp VDD VSS PD inp X gp gn X ib_amp bazvi_amp
xmirror VDD VSS gp gn X IOUT vcp vcn bazvi_mirror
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

* Name each probed device by its instance in bazvi_amp and its kit model
set pdevs = ( xmpt1 xmpt5 xmpca xmpcb xmpfr xmpf xmal1 xmal2 xmbs1 )
set ndevs = ( xmn3 xmn4 xmnc3 xmnc4 xmnfr xmnf xmnt1 xmat xmb1 xmb2 xmbt1 )
set vdevs = ( xmn1 xmn2 xma1 xma2 )
set pmod = msky130_fd_pr__pfet_g5v0d10v5
set nmod = msky130_fd_pr__nfet_g5v0d10v5
set vmod = msky130_fd_pr__nfet_05v0_nvt

* Start every worst case high
foreach dev $pdevs $ndevs $vdevs
  let worst_$dev = 10
end
let bad_cases = 0

foreach code 0 1
  foreach level 1.0 1.5 2.0
    alterparam gtall = $code
    alterparam vin_level = $level
    reset
    op
    * Count implausible cases, since a failed op passes silently
    * The gain spans 140 to 290 uA/V over GT and the sheet, so IOUT at each end must lie
    * within 50 to 155 uA, and X within 5 mV of VIN.
    let iout_ua = i(vam)*1e6
    let mv = $level*1000
    let gt = 31*$code
    echo "iout_ua_gt{$&gt}_vin{$&mv}mv = $&iout_ua"
    let iout_low = 100*abs($level - 1.5)
    let iout_high = 300*abs($level - 1.5) + 5
    if abs(iout_ua) < iout_low
      let bad_cases = bad_cases + 1
    end
    if abs(iout_ua) > iout_high
      let bad_cases = bad_cases + 1
    end
    if abs(v(x) - $level) > 0.005
      let bad_cases = bad_cases + 1
    end
    * Read each device's margin from its own VDS and VDSAT
    * The kit's models report vds of a PMOS as VSD, so one formula serves all three kinds.
    foreach dev $pdevs
      let m = @m.xamp.{$dev}.{$pmod}[vds] - abs(@m.xamp.{$dev}.{$pmod}[vdsat])
      if m < worst_$dev
        let worst_$dev = m
      end
    end
    foreach dev $ndevs
      let m = @m.xamp.{$dev}.{$nmod}[vds] - abs(@m.xamp.{$dev}.{$nmod}[vdsat])
      if m < worst_$dev
        let worst_$dev = m
      end
    end
    foreach dev $vdevs
      let m = @m.xamp.{$dev}.{$vmod}[vds] - abs(@m.xamp.{$dev}.{$vmod}[vdsat])
      if m < worst_$dev
        let worst_$dev = m
      end
    end
  end
end

* Print the worst of all and the bad cases, then each device's worst
* The summary first, since signoff's one-line summary of a bench shows its first 25 figures.
let amp_margin = 10
foreach dev $pdevs $ndevs $vdevs
  let m = worst_$dev
  if m < amp_margin
    let amp_margin = m
  end
end
echo "amp_margin = $&amp_margin"
echo "iout_bad_cases = $&bad_cases"
foreach dev $pdevs $ndevs $vdevs
  let m = worst_$dev
  echo "{$dev}_margin = $&m"
end
.endc
.end
