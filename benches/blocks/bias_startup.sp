* Bias start-up bench
* Ramp VDD from 0 V in 10 us (copy 1) and in 1 ms (copy 2), PD at VSS, and time how
* long IB_AMP takes to settle once VDD has reached 97 %.

* Supplies, one ramp for each copy
vdd1 VDD1 0 pwl(0 0 10u {vdd})
vdd2 VDD2 0 pwl(0 0 1m {vdd})
vss VSS 0 0

* Copy 1: stand-in amplifier and DAC diodes and cascode gate loads
xla1 la1 la1 VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vma1 la1 IBA1 0
xld1 IBD1 IBD1 VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcp1 VCP1 0 0.5p
cvcn1 VCN1 0 0.5p
xdut1 VDD1 VSS VSS IBA1 IBD1 VCP1 VCN1 bazvi_bias

* Copy 2: the same loads
xla2 la2 la2 VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vma2 la2 IBA2 0
xld2 IBD2 IBD2 VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcp2 VCP2 0 0.5p
cvcn2 VCN2 0 0.5p
xdut2 VDD2 VSS VSS IBA2 IBD2 VCP2 VCN2 bazvi_bias

.control
set num_threads=1
save VDD1 VDD2 i(vma1) i(vma2)
* Use gear: trapezoidal ringing showed on the IB_AMP current at long steps
option method=gear
tran 20n 1.2m 0 0.5u
* Read the settled IB_AMP at the end of the run
meas tran if1 avg i(vma1) from=1.18m to=1.2m
meas tran if2 avg i(vma2) from=1.18m to=1.2m
meas tran vfin avg v(VDD1) from=1.18m to=1.2m
let v97 = 0.97*vfin
meas tran t97a when v(VDD1)=$&v97 rise=1
meas tran t97b when v(VDD2)=$&v97 rise=1
* Find the last time IB_AMP leaves its 1 % band
let e1 = abs(i(vma1)/if1 - 1)
let e2 = abs(i(vma2)/if2 - 1)
meas tran tsa when e1=0.01 fall=last
meas tran tsb when e2=0.01 fall=last
* Count a copy that settled before VDD reached 97 % as 0 us
let start_10us_us = 1e6*(tsa - t97a)
let start_1ms_us = 1e6*(tsb - t97b)
if start_10us_us < 0
  let start_10us_us = 0
end
if start_1ms_us < 0
  let start_1ms_us = 0
end
let i_amp_10us_ua = if1*1e6
let i_amp_1ms_ua = if2*1e6
echo "start_10us_us = $&start_10us_us"
echo "start_1ms_us = $&start_1ms_us"
echo "i_amp_10us_ua = $&i_amp_10us_ua"
echo "i_amp_1ms_ua = $&i_amp_1ms_ua"
.endc
.end
