* Zero-trim step bench
* Read the DAC's current into X at every code from -15 to +15, with X at 1.0, 1.5 and 2.0 V,
* and print the largest step error against the mean step over the whole range, sign change
* included, in steps. The DAC runs extracted in the converter's configuration.

* Feed the supply and the 200 nA reference
vdd VDD 0 {vdd}
vss VSS 0 0
iref IB 0 200n
* Stand in for the amplifier holding X
vx X 0 dc 1.5
* Stand in for the static trim pins
vz0 ZT0 0 0
vz1 ZT1 0 0
vz2 ZT2 0 0
vz3 ZT3 0 0
vz4 ZT4 0 0

xdut X ZT0 ZT1 ZT2 ZT3 ZT4 IB VDD VSS bazvi_dac

.control
set num_threads=1
save v(vdd) vx#branch

* Read the supply for the pin levels
op
let vtmp = v(vdd)
set vsup = $&vtmp

* Keep results in the const plot so that every analysis sees them
setplot const
let ix = vector(31)
let dnl = vector(3)
let xv = vector(3)
let xv[0] = 1.0
let xv[1] = 1.5
let xv[2] = 2.0
let k = 0

* Sweep the codes at each X
while k < 3
  let xk = xv[k]
  alter vx dc = $&xk
  let n = 0
  while n < 31
    let zz = n - 15
    let mag = abs(zz)
    let b3 = floor(mag / 8)
    let b2 = floor((mag - 8 * b3) / 4)
    let b1 = floor((mag - 8 * b3 - 4 * b2) / 2)
    let b0 = mag - 8 * b3 - 4 * b2 - 2 * b1
    let v0 = b0 * $vsup
    let v1 = b1 * $vsup
    let v2 = b2 * $vsup
    let v3 = b3 * $vsup
    let v4 = (zz lt 0) * $vsup
    alter vz0 dc = $&v0
    alter vz1 dc = $&v1
    alter vz2 dc = $&v2
    alter vz3 dc = $&v3
    alter vz4 dc = $&v4
    op
    * Take the current into the DAC at X, positive when it sinks
    let const.ix[const.n] = -i(vx)
    destroy
    let n = n + 1
  end

  * Take each step against the mean step
  let step = ix[1,30] - ix[0,29]
  let mean = (ix[30] - ix[0]) / 30
  let dnl[k] = vecmax(abs(step - mean)) / mean
  let k = k + 1
end

let dnl_step = vecmax(dnl)
let dnl_x1 = dnl[0]
let dnl_x15 = dnl[1]
let dnl_x2 = dnl[2]
let step_na = mean * 1e9
print dnl_step dnl_x1 dnl_x15 dnl_x2 step_na
.endc
.end
