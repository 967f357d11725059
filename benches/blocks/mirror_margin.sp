* Mirror headroom bench
* The whole converter at GT = 0, the largest current, with IOUT held where the ADC load puts
* a trimmed part at full scale (1.15 V at -100 uA, 2.15 V at +100 uA). Prints VDS - VDSAT of
* a push-pull unit, an output unit and their cascodes in each half, at the end that drives it.
* Run it with --schematic: the probes name the schematic's devices, which extraction renames.

.include ../../ip/bazvi.sp

.param gt0=0 gt1=0 gt2=0 gt3=0 gt4=0 zt0=0 zt1=0 zt2=0 zt3=0 zt4=0
vdd VDD 0 {vdd}
vss VSS 0 0

* Input through 10 kohm on channel 0, reference through 100 ohm
vin_drive vin_drive 0 dc 2.0
rin vin_drive VIN0 10k
vin1_drive VIN1 0 1.5
vin2_drive VIN2 0 1.5
vsel0 SEL0 0 0
vsel1 SEL1 0 0
vpd PD 0 0
vref_drive vref_drive 0 1.5
rref vref_drive VREF 100

* ADC pin held at the full-scale voltage of the half under test
.param vout=2.15
vout IOUT 0 {vout}

* Code pins
egt0 GT0 0 VDD 0 {gt0}
egt1 GT1 0 VDD 0 {gt1}
egt2 GT2 0 VDD 0 {gt2}
egt3 GT3 0 VDD 0 {gt3}
egt4 GT4 0 VDD 0 {gt4}
ezt0 ZT0 0 VDD 0 {zt0}
ezt1 ZT1 0 VDD 0 {zt1}
ezt2 ZT2 0 VDD 0 {zt2}
ezt3 ZT3 0 VDD 0 {zt3}
ezt4 ZT4 0 VDD 0 {zt4}

xdut VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4 bazvi

.control
set num_threads=1

* Drive the PMOS half: VIN = 2.0 V into 2.15 V
op
let p_unit = v(vdd) - v(xdut.xmirror.pdo) - abs(@m.xdut.xmirror.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let p_push = v(vdd) - v(xdut.xmirror.pd0) - abs(@m.xdut.xmirror.xmp0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let p_cas = v(xdut.xmirror.pdo) - v(iout) - abs(@m.xdut.xmirror.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let p_cas_x = v(xdut.xmirror.pd0) - v(xdut.x) - abs(@m.xdut.xmirror.xmpc0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let p_unit_ua = abs(@m.xdut.xmirror.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let p_vsd = v(vdd) - v(xdut.xmirror.pdo)
let p_vdsat = abs(@m.xdut.xmirror.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "p_unit_margin = $&p_unit"
echo "p_push_margin = $&p_push"
echo "p_cascode_margin = $&p_cas"
echo "p_cascode_x_margin = $&p_cas_x"
echo "p_unit_ua = $&p_unit_ua"
echo "p_unit_vsd = $&p_vsd"
echo "p_unit_vdsat = $&p_vdsat"

* Drive the NMOS half: VIN = 1.0 V into 1.15 V
alter vin_drive dc = 1.0
alter vout dc = 1.15
op
let n_unit = v(xdut.xmirror.ndo) - abs(@m.xdut.xmirror.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let n_push = v(xdut.xmirror.nd0) - abs(@m.xdut.xmirror.xmn0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let n_cas = v(iout) - v(xdut.xmirror.ndo) - abs(@m.xdut.xmirror.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let n_cas_x = v(xdut.x) - v(xdut.xmirror.nd0) - abs(@m.xdut.xmirror.xmnc0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let n_unit_ua = abs(@m.xdut.xmirror.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let n_vds = v(xdut.xmirror.ndo)
let n_vdsat = abs(@m.xdut.xmirror.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "n_unit_margin = $&n_unit"
echo "n_push_margin = $&n_push"
echo "n_cascode_margin = $&n_cas"
echo "n_cascode_x_margin = $&n_cas_x"
echo "n_unit_ua = $&n_unit_ua"
echo "n_unit_vds = $&n_vds"
echo "n_unit_vdsat = $&n_vdsat"
.endc
.end
