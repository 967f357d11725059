* Bias power-down bench
* Power up with PD low, raise PD at 50 us and hold it 200 us, then pulse it for 0.5 us at
* 320 us while running. Prints the block's supply current and outputs in power-down, and
* the time from each PD fall (its 50 % point) until IB_AMP stays within 1 % of its settled value.

* Supplies: VDL copies VDD for the stand-in loads, so VDD feeds the block alone
vdd VDD 0 pwl(0 0 5u {vdd})
edl VDL 0 VDD 0 1
vss VSS 0 0

* Drive PD with 50 ns edges: held 50 to 250 us, pulsed 320 to 320.5 us
vpd PD 0 pwl(0 0 50u 0 50.05u {vdd} 250u {vdd} 250.05u 0 320u 0 320.05u {vdd} 320.5u {vdd} 320.55u 0)

* Stand in for the amplifier's and the DAC's bias diodes, as in bias.sp
xla la la VDL VDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vma la IB_AMP 0
xld ld ld VDL VDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmd ld IB_DAC 0
* Stand in for the mirror cascode gates
cvcp VCP 0 0.5p
cvcn VCN 0 0.5p

xdut VDD VSS PD IB_AMP IB_DAC VCP VCN bazvi_bias

.control
set num_threads=1
save i(vdd) i(vma) VDD PD VCP VCN IB_AMP IB_DAC
* Use gear, as the other bias benches do
option method=gear
tran 10n 400u 0 0.1u

* Read the power-down window, 150 to 200 us after PD rises
meas tran idd_pd avg i(vdd) from=200u to=250u
meas tran vcp_pd find v(VCP) at=250u
meas tran vcn_pd find v(VCN) at=250u
meas tran vamp_pd find v(IB_AMP) at=250u
meas tran vdac_pd find v(IB_DAC) at=250u
let pd_idd_na = -idd_pd*1e9
let pd_vcp_v = vcp_pd
let pd_vcn_v = vcn_pd
let pd_ib_amp_v = vamp_pd
let pd_ib_dac_v = vdac_pd

* Take each settled IB_AMP just before the next event
meas tran iset1 avg i(vma) from=310u to=320u
meas tran iset2 avg i(vma) from=390u to=400u
meas tran vs find v(VDD) at=250u
let vhalf = 0.5*vs
meas tran tf1 when v(PD)=$&vhalf fall=1
meas tran tf2 when v(PD)=$&vhalf fall=2

* Find the last time IB_AMP leaves its 1 % band after each fall
let e1 = abs(i(vma)/iset1 - 1)
let e2 = abs(i(vma)/iset2 - 1)
meas tran ts1 when e1=0.01 fall=last from=250u to=320u
meas tran ts2 when e2=0.01 fall=last from=320.5u to=400u
let wake_held_us = 1e6*(ts1 - tf1)
let wake_pulse_us = 1e6*(ts2 - tf2)
let wake_bias_us = wake_held_us
if wake_pulse_us > wake_held_us
  let wake_bias_us = wake_pulse_us
end
let i_amp_ua = iset2*1e6

echo "pd_idd_na = $&pd_idd_na"
echo "pd_vcp_v = $&pd_vcp_v"
echo "pd_vcn_v = $&pd_vcn_v"
echo "pd_ib_amp_v = $&pd_ib_amp_v"
echo "pd_ib_dac_v = $&pd_ib_dac_v"
echo "wake_held_us = $&wake_held_us"
echo "wake_pulse_us = $&wake_pulse_us"
echo "wake_bias_us = $&wake_bias_us"
echo "i_amp_ua = $&i_amp_ua"
.endc
.end
