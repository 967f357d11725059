* Gain-trim step bench
* Read R(GT) = (V(X) - V(REF)) / I for every trim code at V(X) = 1.0 and 2.0 V, and
* print the largest step error against the mean step over the whole code range, in steps.
* The string runs extracted in the converter's configuration, so no device is probed by name.

* Feed the supply
vdd VDD 0 {vdd}
vss VSS 0 0

* Stand in for the amplifier holding X
vx X 0 dc 2.0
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
save v(vdd) v(x) v(ref) vx#branch

* Read the supply for the pin levels
op
let vtmp = v(vdd)
set vddval = $&vtmp

* Keep results in the const plot so that every analysis sees them
setplot const
let vddv = $vddval
let r1 = vector(32)
let r2 = vector(32)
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

* Take each step against the mean step at each X
let step1 = r1[1,31] - r1[0,30]
let step2 = r2[1,31] - r2[0,30]
let mean1 = (r1[31] - r1[0]) / 31
let mean2 = (r2[31] - r2[0]) / 31
let dnl1 = vecmax(abs(step1 - mean1)) / mean1
let dnl2 = vecmax(abs(step2 - mean2)) / mean2
let dnl_step = (dnl1 ge dnl2) * dnl1 + (dnl1 lt dnl2) * dnl2
let step_ohm = (mean1 + mean2) / 2
print dnl_step dnl1 dnl2 step_ohm
.endc
.end
