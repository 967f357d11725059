* Zero-scale DAC bench
* Step every code z = -15..+15 with X held at 1.0, 1.5 and 2.0 V, and read
* the current that the DAC draws from X against z x 25 nA.

* Supply
vdd VDD 0 {vdd}
vss VSS 0 0
* Stand in for the bias block: an ideal 200 nA sink out of IB
iref IB 0 200n
* Stand in for the amplifier holding X, with a small AC drive for C(X)
vx X 0 dc 1.5 ac 1
* Code pins, static at VSS or VDD
vz0 ZT0 0 0
vz1 ZT1 0 0
vz2 ZT2 0 0
vz3 ZT3 0 0
vz4 ZT4 0 0

xdut X ZT0 ZT1 ZT2 ZT3 ZT4 IB VDD VSS bazvi_dac

.control
set num_threads=1
* Read the supply from the deck
op
let vs0 = v(VDD)
set vsup = "$&vs0"
destroy all
set worst = 0
set mono = 1
foreach xv 1.0 1.5 2.0
  alter vx dc = $xv
  set prev = -1
  foreach code -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    * Split the code into magnitude bits and sign
    let zz = $code
    let mag = abs(zz)
    let b3 = floor(mag/8)
    let b2 = floor((mag - 8*b3)/4)
    let b1 = floor((mag - 8*b3 - 4*b2)/2)
    let b0 = mag - 8*b3 - 4*b2 - 2*b1
    let b4 = zz lt 0
    let v0 = b0*$vsup
    let v1 = b1*$vsup
    let v2 = b2*$vsup
    let v3 = b3*$vsup
    let v4 = b4*$vsup
    alter vz0 dc = $&v0
    alter vz1 dc = $&v1
    alter vz2 dc = $&v2
    alter vz3 dc = $&v3
    alter vz4 dc = $&v4
    op
    * Current into the DAC at X, positive when it sinks
    let ix = -i(vx)
    let err = abs(ix - $code*25e-9)
    if err gt $worst
      set worst = "$&err"
    end
    if ix le $prev
      set mono = 0
    end
    set prev = "$&ix"
    let ixna = ix*1e9
    * Print a few codes at X = 1.5 V
    if $xv = 1.5
      if $code = -15
        echo "ix_m15_na = $&ixna"
      end
      if $code = -8
        echo "ix_m8_na = $&ixna"
      end
      if $code = -1
        echo "ix_m1_na = $&ixna"
      end
      if $code = 0
        echo "ix_0_na = $&ixna"
      end
      if $code = 1
        echo "ix_p1_na = $&ixna"
      end
      if $code = 7
        echo "ix_p7_na = $&ixna"
      end
      if $code = 8
        echo "ix_p8_na = $&ixna"
      end
      if $code = 15
        echo "ix_p15_na = $&ixna"
      end
    end
    destroy all
  end
end
let dac_err_na = $worst*1e9
echo "dac_err_na = $&dac_err_na"
echo "dac_monotonic = $mono"
* Read the capacitance at X at codes 0, +15 and -15 at 1.5 V
alter vx dc = 1.5
set cmax = 0
foreach code 0 15 -15
  let zz = $code
  let on = (abs(zz) gt 0)*$vsup
  let v4 = (zz lt 0)*$vsup
  alter vz0 dc = $&on
  alter vz1 dc = $&on
  alter vz2 dc = $&on
  alter vz3 dc = $&on
  alter vz4 dc = $&v4
  ac lin 1 100k 100k
  let cx = imag(i(vx))/(2*pi*100e3)*1e15
  let cxa = abs(cx)
  if cxa gt $cmax
    set cmax = "$&cxa"
  end
  destroy all
end
echo "c_x_ff = $cmax"
* Read the IB pin's distance below VDD at code 0
alter vz0 dc = 0
alter vz1 dc = 0
alter vz2 dc = 0
alter vz3 dc = 0
alter vz4 dc = 0
op
let vdd_minus_ib = v(VDD) - v(IB)
echo "vdd_minus_ib = $&vdd_minus_ib"
.endc
.end
