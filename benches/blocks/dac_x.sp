* DAC load on X bench
* Read the capacitance that the DAC puts on X, Im(Y) / (2 pi f) at 1 MHz, with X at 1.0 and
* 2.0 V and z at -15, 0 and +15, the reference from 200 nA into IB. Prints x_cap_ff, the
* largest of the six cases, and each case.

* Supply
vdd VDD 0 {vdd}
vss VSS 0 0
* Stand in for the bias block: an ideal 200 nA sink out of IB
iref IB 0 200n
* Hold X with a unit AC drive
vx X 0 dc 1.0 ac 1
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
let cmax = -1e30
foreach xv 1 2
  alter vx dc = $xv
  foreach code -15 0 15
    * Set all magnitude bits for |z| = 15 and the sign bit for z < 0
    let zz = $code
    let on = (abs(zz) gt 0)*$vsup
    let neg = (zz lt 0)*$vsup
    alter vz0 dc = $&on
    alter vz1 dc = $&on
    alter vz2 dc = $&on
    alter vz3 dc = $&on
    alter vz4 dc = $&neg
    ac lin 1 1meg 1meg
    * Take the current into the DAC at X
    let cx = -imag(i(vx))/(2*pi*1e6)*1e15
    let za = abs(zz)
    if zz < 0
      echo "c_x{$xv}v_zm$&za{_ff} = $&cx"
    else
      echo "c_x{$xv}v_z$&za{_ff} = $&cx"
    end
    if cx > cmax
      let cmax = cx
    end
    destroy all
  end
end
echo "x_cap_ff = $&cmax"
.endc
.end
