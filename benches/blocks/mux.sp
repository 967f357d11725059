* Multiplexer block bench
* Each select code with the inputs at distinct levels, all near 1.0 V and then near 1.7 V:
* INP must follow its own input. A second copy sources 1 uA out of INP, which gives the
* closed switch's Ron.

vdd VDD 0 {vdd}
vss VSS 0 0

* Inputs 0.1 V apart about the level, VREF among them
.param level=1.0 code=0 s0=0 s1=0
vin0 VIN0 0 {level}
vin1 VIN1 0 {level+0.1}
vin2 VIN2 0 {level+0.2}
vref VREF 0 {level+0.3}
vown OWN 0 {level+0.1*code}
esel0 SEL0 0 VDD 0 {s0}
esel1 SEL1 0 VDD 0 {s1}

* Copy for the select logic, its INP on a stand-in for the amplifier's input gate
cinp INP 0 0.1p
xdut VDD VSS VIN0 VIN1 VIN2 VREF SEL0 SEL1 INP bazvi_mux

* Copy for Ron, 1 uA drawn out of its INP
itest INPR 0 1u
vddr VDDR 0 {vdd}
xron VDDR VSS VIN0 VIN1 VIN2 VREF SEL0 SEL1 INPR bazvi_mux

.control
set num_threads=1
let follow = vector(8)
let ron = vector(8)
let supply = vector(8)
let case = 0
foreach level 1.0 1.7
  foreach code 0 1 2 3
    * Set SEL1 and SEL0 from the code
    alterparam level=$level
    alterparam code=$code
    if $code = 0
      alterparam s1=0
      alterparam s0=0
    end
    if $code = 1
      alterparam s1=0
      alterparam s0=1
    end
    if $code = 2
      alterparam s1=1
      alterparam s0=0
    end
    if $code = 3
      alterparam s1=1
      alterparam s0=1
    end
    reset
    op
    let miss_mv = abs(v(inp) - v(own))*1e3
    let ron_kohm = (v(own) - v(inpr))/1e-6/1e3
    let idd_na = abs(i(vdd))*1e9
    echo "code $code at $level V: INP misses its input by $&miss_mv mV, Ron $&ron_kohm kohm, supply $&idd_na nA"
    let follow[case] = miss_mv
    let ron[case] = ron_kohm
    let supply[case] = idd_na
    let case = case + 1
  end
end
let follow_mv = vecmax(follow)
let ron_max_kohm = vecmax(ron)
let ron_min_kohm = vecmin(ron)
let mux_idd_na = vecmax(supply)
print follow_mv
print ron_max_kohm
print ron_min_kohm
print mux_idd_na
.endc
.end
