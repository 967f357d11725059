* Mirror copy bench
* Drive each half alone at 5 uA through its push-pull unit, with the cascode gates from
* the bias block, and read |I(IOUT) / (20 I(X)) - 1| with X at 1.0 and 2.0 V and IOUT at
* 1.15 and 2.15 V. Prints copy_error_pct, the worst of the eight cases, and each case.

.include ../../ip/bazvi_bias.sp

* Supplies: VDL copies VDD for the stand-in loads, so VDD feeds the blocks alone
vdd VDD 0 {vdd}
edl VDL 0 VDD 0 1
vss VSS 0 0

* Bias block, its current outputs into stand-in diodes as in bias.sp
xla la la VDL VDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vma la IB_AMP 0
xld ld ld VDL VDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmd ld IB_DAC 0
xbias VDD VSS VSS IB_AMP IB_DAC VCP VCN bazvi_bias

* Hold X and IOUT at the case's voltages
vx X 0 1.0
vout IOUT 0 1.15

* Servo the driven half's gate so that 5 uA flows in X; park the other gate at its rail.
* V(sel) = 1 drives the PMOS half, 0 the NMOS half. vdrp and vdrn carry the expected gate
* drive, so the servo's error is (drive - expected) / rfb; a second pass refines them.
* The tanh keeps the gate within 1.5 V of the expected drive, without which Newton steps
* threw it tens of volts off and the operating point failed at some corners.
.param iunit=5u rfb=1e8
vsel sel 0 1
vdrp drp 0 1.2
vdrn drn 0 1.2
bgp GP 0 V = v(sel) * (v(VDD) - v(drp) + 1.5 * tanh({rfb} * (i(vx) - {iunit}) / 1.5)) + (1 - v(sel)) * v(VDD)
bgn GN 0 V = (1 - v(sel)) * (v(VSS) + v(drn) + 1.5 * tanh({rfb} * (i(vx) + {iunit}) / 1.5)) + v(sel) * v(VSS)

xdut VDD VSS GP GN X IOUT VCP VCN bazvi_mirror

.control
set num_threads=1
let worst = 0
let misses = 0
let points = 0
foreach sel 1 0
  alter vsel dc = $sel
  if $sel = 1
    set half = p
  else
    set half = n
  end
  * Sweep IOUT inside X, once at the guessed gate drive and once at the mean drive found
  alter vdrp dc = 1.2
  alter vdrn dc = 1.2
  dc vout 1.15 2.15 1.0 vx 1.0 2.0 1.0
  let drive_p = mean(v(VDD) - v(GP))
  let drive_n = mean(v(GN) - v(VSS))
  alter vdrp dc = $&drive_p
  alter vdrn dc = $&drive_n
  dc vout 1.15 2.15 1.0 vx 1.0 2.0 1.0
  * Take the copy error against twenty push-pull units at each point
  let err = 100 * abs(i(vout) / (20 * i(vx)) - 1)
  let push_ua = abs(i(vx)) * 1e6
  let xmv = v(X) * 1000
  let omv = v(IOUT) * 1000
  let k = 0
  while k < length(err)
    let e = err[k]
    let ua = push_ua[k]
    let xk = xmv[k]
    let ok = omv[k]
    if e > worst
      let worst = e
    end
    * Count a servo that missed 5 uA by more than 0.01 %
    if abs(ua - 5) > 5e-4
      let misses = misses + 1
    end
    echo "{$half}_x$&xk{mv}_iout$&ok{mv}_pct = $&e"
    echo "{$half}_x$&xk{mv}_iout$&ok{mv}_push_ua = $&ua"
    let k = k + 1
    let points = points + 1
  end
end
let vcp_drop = v(VDD)[0] - v(VCP)[0]
let vcn = v(VCN)[0]
echo "vdd_minus_vcp = $&vcp_drop"
echo "vcn = $&vcn"
* Withhold the figure when a point is missing or ran at the wrong current
if misses = 0 & points = 8
  echo "copy_error_pct = $&worst"
else
  echo "servo missed 5 uA at $&misses of $&points points: no copy_error_pct"
end
.endc
.end
