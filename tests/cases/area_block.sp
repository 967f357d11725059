* Area case: two gates of 6 um2, one below the least footprint, one strip and one MIM plate
.subckt area_block A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3
XM2 B A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=3
XM3 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XR1 A B VSS sky130_fd_pr__res_high_po w=1.41 l=10
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* XM4 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=100
.ends area_block
