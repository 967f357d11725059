* Amplifier loop stability and step bench
* Find loop gain at X by Tian's method with zero-valued injection sources,
* so the loop is never opened, then settle a 0.1 V input step.

* Supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* Stand-ins for the bias block: IB sink and cascode biases
iib IB VSS 1.5u
vcp VCP 0 {vdd-1.83}
vcn VCN 0 1.52

* Stand-ins for the reference and the ADC input
vref REF 0 1.5
vout IOUT 0 1.65

* Input through 10 kohm; vstep adds the 0.1 V step with a 50 ns edge
vin VIN0 0 1.5
vstep VIN VIN0 dc 0 pwl(0 0 2u 0 2.05u 0.1)
rin VIN INP 10k

* Amplifier with PD at VSS and mirror; the probe sits between the mirror's X pin and X
xamp VDD VSS VSS INP X GP GN X IB bazvi_amp
xmir VDD VSS GP GN XM IOUT VCP VCN bazvi_mirror
vinj XM X dc 0 ac 0
iinj 0 X dc 0 ac 0

* Gain resistor: l=353.9 gives 82 kohm, l=540.4 gives 125 kohm at nominal sheet
.param rlen=353.9
xr X REF VSS sky130_fd_pr__res_high_po w=1.41 l={rlen}
* Stand-in for the DAC output and the X wiring at the top level
cxw X VSS 0.2p

.control
set num_threads=1
* Keep the case results in the constant plot
let pm_all = vector(6)
let ugf_all = vector(6)
let st_all = vector(2)
let k = 0
let j = 0
foreach rl 353.9 540.4
  alterparam rlen=$rl
  reset
  * Label the case by its nominal kohm
  let rk = floor($rl/4.3)
  foreach vv 1.0 1.5 2.0
    alter vin dc=$vv
    * Inject voltage
    alter @vinj[acmag]=1
    alter @iinj[acmag]=0
    ac dec 20 1m 100meg
    let tv = -v(xm)/v(x)
    set pv = $curplot
    * Inject current
    alter @vinj[acmag]=0
    alter @iinj[acmag]=1
    ac dec 20 1m 100meg
    let ti = -i(vinj)/(i(vinj)+1)
    let tv = {$pv}.tv
    * Combine as Middlebrook and Tian
    let tl = (tv*ti-1)/(tv+ti+2)
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph at=ugf
    * Read margin, crossover and gain at 1 mHz
    let pm = 180+phu
    let a0_db = tdb[0]
    let vt = $vv*10
    echo "pm_deg_r{$&rk}_v$&vt = $&pm"
    let ugfk = ugf/1e3
    echo "ugf_khz_r{$&rk}_v$&vt = $&ugfk"
    echo "a0_db_r{$&rk}_v$&vt = $&a0_db"
    let pm_all[k] = pm
    let ugf_all[k] = ugf/1e3
    let k = k+1
  end
end
* Report the worst cases
let pm_deg = vecmin(pm_all)
let ugf_khz = vecmin(ugf_all)
print pm_deg ugf_khz

* Step VIN from 1.45 V by 0.1 V and settle the current into X to 0.5 %
foreach rl 353.9 540.4
  alterparam rlen=$rl
  reset
  let rk = floor($rl/4.3)
  alter vin dc=1.45
  tran 10n 30u 0 20n
  let ix = i(vinj)
  meas tran ix0 avg ix from=1.5u to=2u
  meas tran ix1 avg ix from=29u to=30u
  let err = abs(ix-ix1)
  let tol = 0.005*abs(ix1-ix0)
  meas tran tset when err=$&tol cross=last
  let st = (tset-2u)*1e6
  echo "settle_us_r{$&rk} = $&st"
  let st_all[j] = st
  let j = j+1
end
let settle_us = vecmax(st_all)
print settle_us
.endc
.end
