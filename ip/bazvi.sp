* Bazvi top level

.subckt bazvi VDD VSS VIN0 VIN1 VIN2 VREF IOUT SEL0 SEL1 PD GT0 GT1 GT2 GT3 GT4 ZT0 ZT1 ZT2 ZT3 ZT4

* Input multiplexer onto the amplifier's positive input
xmux VDD VSS VIN0 VIN1 VIN2 VREF SEL0 SEL1 inp bazvi_mux

* Bias and cascode voltages
xbias VDD VSS PD ib_amp ib_dac vcp vcn bazvi_bias

* Amplifier with its feedback input on X
xamp VDD VSS PD inp X gp gn X ib_amp bazvi_amp

* Push-pull pair and ratio-20 output mirror
xmirror VDD VSS gp gn X IOUT vcp vcn bazvi_mirror

* Gain-trim resistor from X to the reference
xgain X VREF GT0 GT1 GT2 GT3 GT4 VDD VSS bazvi_gain

* Zero-scale trim into X
xdac X ZT0 ZT1 ZT2 ZT3 ZT4 ib_dac VDD VSS bazvi_dac

* Estimate wire loads between blocks
* The drawn mirror carries its own wiring; these are the runs from the amplifier,
* the bias, the gain string and the DAC to its edge, about 60 um each. The
* multiplexer sits beside the amplifier's input pair.
cw_gp gp VSS 10f
cw_gn gn VSS 10f
cw_x X VSS 15f
cw_vcp vcp VSS 10f
cw_vcn vcn VSS 10f
cw_ib_amp ib_amp VSS 10f
cw_ib_dac ib_dac VSS 10f
cw_iout IOUT VSS 10f
cw_inp inp VSS 5f

.ends bazvi
