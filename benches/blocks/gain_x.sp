* Gain string capacitance at X
* Read the capacitance that the string puts on X, Im(Y)/(2 pi f) at 1 MHz, with X at
* 1.0 and 2.0 V against REF at 1.5 V and GT at 0 and 31. Prints x_cap_ff, the largest
* of the four cases, and each case.

* Feed the supply
vdd VDD 0 {vdd}
vss VSS 0 0

* Stand in for the amplifier holding X
vx X 0 dc 1.0 ac 1
* Stand in for the bench reference, 1.5 V through 100 ohm as in gain.sp
vref REFS 0 1.5
rref REFS REF 100
* Set every trim pin from one source
vgt GT 0 0

xdut X REF GT GT GT GT GT VDD VSS bazvi_gain

.control
set num_threads=1
save v(vdd) vx#branch
op
let vtmp = v(vdd)
set vddval = $&vtmp

* Keep the cases in the const plot, which every analysis sees
setplot const
let cases = 0 * vector(4)
let k = 0
foreach code 0 31
  if $code = 0
    alter vgt dc = 0
  else
    alter vgt dc = $vddval
  end
  foreach xmv 1000 2000
    let vxdc = $xmv / 1000
    alter vx dc = $&vxdc
    ac lin 1 1meg 1meg
    let cases[k] = 1e15 * imag(-i(vx)) / (2 * pi * 1e6)
    let c = cases[k]
    echo "x_cap_gt{$code}_x{$xmv}mv_ff = $&c"
    let k = k + 1
  end
end
let x_cap_ff = vecmax(cases)
print x_cap_ff
.endc
.end
