* Mirror block bench
* Force the push-pull gates from diode references and read the ratio at
* both signs of signal current.

* Supply and cascode biases
vdd VDD 0 {vdd}
vss VSS 0 0
vcp VCP 0 {vdd-1.83}
vcn VCN 0 1.52

* Drive the gates through diode units carrying the unit currents
.param ipush=5u
ip GP 0 {ipush}
xpd GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
in VDD GN 0.5u
xnd GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Hold X and IOUT at their working points
vx X 0 2.0
vout IOUT 0 2.15
xdut VDD VSS GP GN X IOUT VCP VCN bazvi_mirror

.control
set num_threads=1
op
let ratio_p = -i(vout)/(-i(vx))
print ratio_p
echo "push_ua = $&i(vx)"
.endc
.end
