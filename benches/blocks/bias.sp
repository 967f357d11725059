* Bias block bench
* Power up the bias, let it settle, and read its outputs into stand-in loads.

* Supplies: VDL copies VDD for the stand-in loads, so VDD feeds the block alone
vdd VDD 0 pwl(0 0 5u {vdd})
edl VDL 0 VDD 0 1
vss VSS 0 0

* Stand in for the amplifier's bias diode on IB_AMP
xla la la VDL VDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vma la IB_AMP 0
* Stand in for the DAC's bias diode on IB_DAC
xld ld ld VDL VDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmd ld IB_DAC 0
* Stand in for the mirror cascode gates
cvcp VCP 0 0.5p
cvcn VCN 0 0.5p

* Run with PD at VSS
xdut VDD VSS VSS IB_AMP IB_DAC VCP VCN bazvi_bias

.control
set num_threads=1
save i(vdd) i(vma) i(vmd) VDD VCP VCN @m.xdut.xmps.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmnf.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xmpsp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpsc.msky130_fd_pr__pfet_g5v0d10v5[id]
* Use gear: trapezoidal ringing showed on the IB_AMP current at long steps
option method=gear
tran 0.1u 200u
* Average the settled outputs over the last 20 us
meas tran ia avg i(vma) from=180u to=200u
meas tran id avg i(vmd) from=180u to=200u
* Check that the CTAT loop has settled, not oscillating
meas tran idpp pp i(vmd) from=180u to=200u
meas tran idd avg i(vdd) from=180u to=200u
meas tran vs avg v(VDD) from=180u to=200u
meas tran vcp avg v(VCP) from=180u to=200u
meas tran vcn avg v(VCN) from=180u to=200u
meas tran ist avg @m.xdut.xmps.msky130_fd_pr__pfet_g5v0d10v5[id] from=180u to=200u
meas tran icore avg @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] from=180u to=200u
meas tran ictat avg @m.xdut.xmnf.msky130_fd_pr__nfet_g5v0d10v5[id] from=180u to=200u
meas tran isp avg @m.xdut.xmpsp.msky130_fd_pr__pfet_g5v0d10v5[id] from=180u to=200u
meas tran isc avg @m.xdut.xmpsc.msky130_fd_pr__pfet_g5v0d10v5[id] from=180u to=200u
let i_amp_ua = ia*1e6
let i_dac_na = id*1e9
let vdd_minus_vcp = vs - vcp
let idd_ua = -idd*1e6
let i_start_na = abs(ist)*1e9
let i_dac_pp_na = idpp*1e9
let i_core_ua = icore*1e6
let i_ctat_ua = ictat*1e6
let i_dac_ptat_na = abs(isp)*1e9
let i_dac_ctat_na = abs(isc)*1e9
echo "i_amp_ua = $&i_amp_ua"
echo "i_dac_na = $&i_dac_na"
echo "vdd_minus_vcp = $&vdd_minus_vcp"
echo "vcn = $&vcn"
echo "idd_ua = $&idd_ua"
echo "i_start_na = $&i_start_na"
echo "i_dac_pp_na = $&i_dac_pp_na"
echo "i_core_ua = $&i_core_ua"
echo "i_ctat_ua = $&i_ctat_ua"
echo "i_dac_ptat_na = $&i_dac_ptat_na"
echo "i_dac_ctat_na = $&i_dac_ctat_na"
* Sweep the supply over 3.0 to 3.6 V for the output drift
dc vdd 3.0 3.6 0.6
let i_amp_supply_pct = 100*(i(vma)[1]-i(vma)[0])/i(vma)[0]
let i_dac_supply_pct = 100*(i(vmd)[1]-i(vmd)[0])/i(vmd)[0]
echo "i_amp_supply_pct = $&i_amp_supply_pct"
echo "i_dac_supply_pct = $&i_dac_supply_pct"
.endc
.end
