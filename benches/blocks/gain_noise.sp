* Gain block noise bench
* Integrate the short-circuit noise current at X from 10 Hz to 25 kHz at
* GT = 0 and GT = 31, and compare it with an ideal resistor of the same DC
* value, so that a silent resistor or a noisy closed switch shows.
* The ratios are of rms currents and should read near 1.

* Feed the supply
vdd VDD 0 {vdd}
vss VSS 0 0

* Stand in for the amplifier holding X at 2.0 V, read through a 0 V source
vx XS 0 2.0
vsense XS X 0
* Stand in for the bench reference, 1.5 V through 100 ohm
vref REFS 0 dc 1.5 ac 1
rref REFS REF 100
* Stand in for the static trim pins
vgt0 GT0 0 0
vgt1 GT1 0 0
vgt2 GT2 0 0
vgt3 GT3 0 0
vgt4 GT4 0 0

xdut X REF GT0 GT1 GT2 GT3 GT4 VDD VSS bazvi_gain

* Turn the current in the 0 V source into a voltage, 1 V per A
hsense NA 0 vsense 1

* Compare with an ideal resistor, set to the measured value below
vcmp XC 0 dc 0 ac 1
rcmp XC 0 100k
hcmp NC 0 vcmp 1

.control
set num_threads=1
* Keep .noise on the sparse solver, since KLU breaks it
option sparse

* Read the supply for the pin levels
op
let vtmp = v(vdd)
set vddval = $&vtmp

* Keep results in the const plot so that every analysis sees them
setplot const
let vddv = $vddval
let rk = vector(2)
let ndut = vector(2)
let ncmp = vector(2)
let pass = 0

* Run GT = 0, then GT = 31
while pass < 2
  let lvl = vddv * pass
  alter vgt0 dc = $&lvl
  alter vgt1 dc = $&lvl
  alter vgt2 dc = $&lvl
  alter vgt3 dc = $&lvl
  alter vgt4 dc = $&lvl
  op
  let rtot = (v(x) - v(refs)) / i(vsense)
  let rk[pass] = rtot / 1e3
  alter rcmp = $&rtot
  noise v(na) vref lin 500 10 25k
  let ndut[pass] = onoise_total
  noise v(nc) vcmp lin 500 10 25k
  let ncmp[pass] = onoise_total
  let pass = pass + 1
end

* Print the figures, noise in pA rms
let noise_ratio_gt0 = ndut[0] / ncmp[0]
let noise_ratio_gt31 = ndut[1] / ncmp[1]
let noise_gt0_pa = 1e12 * ndut[0]
let noise_gt31_pa = 1e12 * ndut[1]
let r_noise_gt0_k = rk[0]
let r_noise_gt31_k = rk[1]
print noise_ratio_gt0 noise_ratio_gt31 noise_gt0_pa noise_gt31_pa r_noise_gt0_k r_noise_gt31_k
.endc
.end
