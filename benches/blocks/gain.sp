* Gain block bench
* Read R(GT) = (V(X) - V(REF))/I for every trim code at V(X) = 1.0 and 2.0 V,
* then the switch Ron, the off-switch leakage and the capacitance at X.

* Feed the supply
vdd VDD 0 {vdd}
vss VSS 0 0

* Stand in for the amplifier holding X
vx X 0 dc 2.0 ac 1
* Stand in for the bench reference, 1.5 V through 100 ohm
vref REFS 0 1.5
rref REFS REF 100
* Stand in for the static trim pins
vgt0 GT0 0 0
vgt1 GT1 0 0
vgt2 GT2 0 0
vgt3 GT3 0 0
vgt4 GT4 0 0

xdut X REF GT0 GT1 GT2 GT3 GT4 VDD VSS bazvi_gain

.control
set num_threads=1
save v(vdd) v(x) v(ref) vx#branch vref#branch v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5)
+ @m.xdut.xs0_1.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdut.xs1_1.msky130_fd_pr__nfet_05v0_nvt[id]
+ @m.xdut.xs2_1.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdut.xs3_1.msky130_fd_pr__nfet_05v0_nvt[id]
+ @m.xdut.xs4_1.msky130_fd_pr__nfet_05v0_nvt[id]

* Read the supply for the pin levels
op
let vtmp = v(vdd)
set vddval = $&vtmp

* Keep results in the const plot so that every analysis sees them
setplot const
let vddv = $vddval
let r1 = vector(32)
let r2 = vector(32)
let ron = vector(10)
let ileak = vector(6)
let cx = vector(2)
let nfing = 18
let code = 0

* Sweep the codes, X at 1.0 and 2.0 V for each
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let lvl = vddv * (rest - 2 * floor(rest / 2))
    alter vgt$&bit dc = $&lvl
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  dc vx 1.0 2.0 1.0
  let rr = (v(x) - v(ref)) / (-i(vx))
  let r1[code] = rr[0]
  let r2[code] = rr[1]
  let code = code + 1
end

* Reduce to the figures, R at X = 2.0 V
let r_gt0_k = r2[0] / 1e3
let r_gt13_k = r2[13] / 1e3
let r_gt31_k = r2[31] / 1e3
let st2 = 100 * (r2[1,31] - r2[0,30]) / r2[0,30]
let st1 = 100 * (r1[1,31] - r1[0,30]) / r1[0,30]
let step_min_pct = vecmin(st2)
let step_max_pct = vecmax(st2)
let monotonic = (vecmin(st1) gt 0) * (vecmin(st2) gt 0)
let rv_pct = 100 * vecmax(abs(r1 - r2) / r2)
* Take each step against the mean step, in LSB
let dr = r2[1,31] - r2[0,30]
let lsb = (r2[31] - r2[0]) / 31
let dnl_max_lsb = vecmax(abs(dr - lsb)) / lsb
let r_u_k = lsb / 1e3
print r_gt0_k r_gt13_k r_gt31_k step_min_pct step_max_pct monotonic rv_pct dnl_max_lsb r_u_k

* Check the closed switches with their nodes at 1.3 and 1.75 V
alter vgt0 dc = 0
alter vgt1 dc = 0
alter vgt2 dc = 0
alter vgt3 dc = 0
alter vgt4 dc = 0
alter vref dc = 1.75
alter vx dc = 2.25
op
let i0 = -i(vx)
let ron[0] = (v(xdut.n1) - v(ref)) / i0
let ron[1] = (v(xdut.n2) - v(xdut.n1)) / i0
let ron[2] = (v(xdut.n3) - v(xdut.n2)) / i0
let ron[3] = (v(xdut.n4) - v(xdut.n3)) / i0
let ron[4] = (v(xdut.n5) - v(xdut.n4)) / i0
alter vref dc = 1.3
alter vx dc = 0.8
op
let i0 = -i(vx)
let ron[5] = (v(xdut.n1) - v(ref)) / i0
let ron[6] = (v(xdut.n2) - v(xdut.n1)) / i0
let ron[7] = (v(xdut.n3) - v(xdut.n2)) / i0
let ron[8] = (v(xdut.n4) - v(xdut.n3)) / i0
let ron[9] = (v(xdut.n5) - v(xdut.n4)) / i0
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
print ron
print ron_max_ohm ron_min_ohm

* Check the open switches at full code, X at 2.0 V
alter vgt0 dc = $&vddv
alter vgt1 dc = $&vddv
alter vgt2 dc = $&vddv
alter vgt3 dc = $&vddv
alter vgt4 dc = $&vddv
alter vref dc = 1.5
alter vx dc = 2.0
* Lower gmin, since 1 pS across each junction would read as leakage
option gmin=1e-18
op
let is = -i(vx)
let ileak[0] = nfing * abs(@m.xdut.xs0_1.msky130_fd_pr__nfet_05v0_nvt[id])
let ileak[1] = nfing * abs(@m.xdut.xs1_1.msky130_fd_pr__nfet_05v0_nvt[id])
let ileak[2] = nfing * abs(@m.xdut.xs2_1.msky130_fd_pr__nfet_05v0_nvt[id])
let ileak[3] = nfing * abs(@m.xdut.xs3_1.msky130_fd_pr__nfet_05v0_nvt[id])
let ileak[4] = nfing * abs(@m.xdut.xs4_1.msky130_fd_pr__nfet_05v0_nvt[id])
* Take the junction leakage as the current lost between X and REF
let ileak[5] = abs(is - i(vref))
let leak_ppm = 1e6 * vecmax(ileak) / is
print ileak
print leak_ppm

* Read the capacitance at X from the admittance at 10 kHz, code 31
ac lin 1 10k 10k
let cx[1] = 1e15 * imag(-i(vx)) / (2 * pi * 1e4)

* Repeat at code 13
alter vgt0 dc = $&vddv
alter vgt1 dc = 0
alter vgt2 dc = $&vddv
alter vgt3 dc = $&vddv
alter vgt4 dc = 0
ac lin 1 10k 10k
let cx[0] = 1e15 * imag(-i(vx)) / (2 * pi * 1e4)
let c_x_ff = cx[0]
let c_x31_ff = cx[1]
print c_x_ff c_x31_ff
.endc
.end
