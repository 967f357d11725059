* bazvi_mux: three-input multiplexer with reference park

.subckt bazvi_mux VDD VSS VIN0 VIN1 VIN2 VREF SEL0 SEL1 INP
* INP is the amplifier's input gate, so no DC current flows through a closed
* switch and its Ron only adds a pole with the gate, far above 25 kHz.

* Invert the select pins
* w=1 l=0.5: static select only, the smallest gate that the trim drivers use
XI0P s0b SEL0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N s0b SEL0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P s1b SEL1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N s1b SEL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decode code 0: NOR of SEL1 and SEL0
* w=1 l=0.5 throughout: the series PMOS pair is slow only by nanoseconds
XD0PA d0 SEL1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0PB en0 SEL0 d0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0NA en0 SEL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0NB en0 SEL0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decode code 1: NOR of SEL1 and not SEL0
XD1PA d1 SEL1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1PB en1 s0b d1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1NA en1 SEL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1NB en1 s0b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decode code 2: NOR of not SEL1 and SEL0
XD2PA d2 s1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2PB en2 SEL0 d2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2NA en2 s1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2NB en2 SEL0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decode code 3: NOR of not SEL1 and not SEL0
XD3PA d3 s1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3PB en3 s0b d3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3NA en3 s1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3NB en3 s0b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switch the selected input onto INP
* native w=10 l=0.9: about 1.1 V of overdrive at 2.0 V and 3.0 V, Ron 0.4 to 1 kohm;
* off with the gate at VSS, 1 V or more below the lower of its two terminals
XS0 INP en0 VIN0 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS1 INP en1 VIN1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 INP en2 VIN2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Park on VREF, so IOUT reads the converter's own zero-scale error
XS3 INP en3 VREF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Estimated wire loads
Cw_s0b s0b VSS 2f
Cw_s1b s1b VSS 2f
Cw_d0 d0 VSS 1f
Cw_d1 d1 VSS 1f
Cw_d2 d2 VSS 1f
Cw_d3 d3 VSS 1f
Cw_en0 en0 VSS 3f
Cw_en1 en1 VSS 3f
Cw_en2 en2 VSS 3f
Cw_en3 en3 VSS 3f
Cw_inp INP VSS 5f
.ends bazvi_mux
