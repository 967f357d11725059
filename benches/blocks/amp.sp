* Amplifier block bench
* Close the loop through bazvi_mirror and a 100 kohm kit resistor to 1.5 V,
* then read idle, supply current, tracking at X and IOUT.

* Supplies; amplifier and mirror halves on their own sources
vdda VDDA 0 {vdd}
vddm VDDM 0 {vdd}
vssm VSSM 0 0
vss VSS 0 0

* Stand-ins for the bias block: IB sink and cascode biases
iib IB VSS 1.5u
vcp VCP 0 {vdd-1.83}
vcn VCN 0 1.52

* Stand-ins for the reference and the ADC input
vref REF 0 1.5
vout IOUT 0 1.65

* Input through 10 kohm
vin VIN 0 1.5
rin VIN INP 10k

* Amplifier with PD at VSS, mirror and gain resistor (l=432: about 100 kohm at nominal sheet)
xamp VDDA VSS VSS INP X GP GN X IB bazvi_amp
xmir VDDM VSSM GP GN X IOUT VCP VCN bazvi_mirror
xr X REF VSS sky130_fd_pr__res_high_po w=1.41 l=432

* Second amplifier for gm1: GP held near its closed-loop level, INN at 1.5 V
vddg VDDG 0 {vdd}
iibg IBG VSS 1.5u
vinn2 INN2 0 1.5
vinp2 INP2 0 dc 1.5 ac 1
vgp2 GP2 0 {vdd-1.2}
xgm VDDG VSS VSS INP2 INN2 GP2 GN2 XG IBG bazvi_amp
vxg XG 0 1.5

.control
set num_threads=1
save v(x) v(vin) v(gp) v(gn) i(vdda) i(vddm) i(vssm) i(vout) i(vgp2)

* Run idle at VIN = 1.5 V as a transient, since a failed op would pass silently
tran 0.2u 60u
meas tran iamp avg i(vdda) from=50u to=60u
meas tran ipp avg i(vddm) from=50u to=60u
meas tran inn avg i(vssm) from=50u to=60u
meas tran vgp_idle find v(gp) at=60u
meas tran vgn_idle find v(gn) at=60u
* Split the mirror supply current by its 21 units per half
let i_idle_p = -ipp/21*1e6
let i_idle_n = inn/21*1e6
let i_amp_ua = -iamp*1e6
print i_idle_p i_idle_n i_amp_ua vgp_idle vgn_idle
set vgpv = $&vgp_idle

* Sweep VIN for tracking and IOUT
dc vin 1.0 2.0 0.5
let dvx = (v(x)-v(vin))*1e3
let dvx_mv_1v0 = dvx[0]
let dvx_mv_1v5 = dvx[1]
let dvx_mv_2v0 = dvx[2]
let iout = i(vout)*1e6
let iout_ua_1v0 = iout[0]
let iout_ua_2v0 = iout[2]
let vgp_1v0 = v(gp)[0]
let vgp_2v0 = v(gp)[2]
let vgn_1v0 = v(gn)[0]
let vgn_2v0 = v(gn)[2]
print dvx_mv_1v0 dvx_mv_1v5 dvx_mv_2v0 iout_ua_1v0 iout_ua_2v0
print vgp_1v0 vgp_2v0 vgn_1v0 vgn_2v0

* Measure gm1 as short-circuit output current per input volt
alter vgp2 dc = $vgpv
ac lin 1 10 10
let gm1_us = mag(i(vgp2))*1e6
print gm1_us
.endc
.end
