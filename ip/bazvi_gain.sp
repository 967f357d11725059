* bazvi_gain: trimmed res_high_po string, X to REF
* R(GT) = R_BASE + GT x R_U: R_BASE at the X end, segments of 16, 8, 4, 2
* and 1 R_U at the REF end. A low GT pin shorts its segment.

.subckt bazvi_gain X REF GT0 GT1 GT2 GT3 GT4 VDD VSS
* unit strip w=1.41 l=4.865: R_U = 1.4 kohm, head included; 1.41 um against the width corner
* base strip w=1.41 l=34.37: 8.2 kohm; ten of them, so that R(13) = 100.2 kohm with two switches closed
* switch 12 x nfet_05v0_nvt w=10 l=0.9: native, so overdrive is left at 1.75 V and 3.0 V; Ron 61 ohm at ss, 0 C, 3.0 V, node 1.75 V
* driver w=1 l=0.5: static gate drive only, minimum size

* Build R_BASE from ten base strips, X end
XRB1 X rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37
XRB10 rb9 n5 VSS sky130_fd_pr__res_high_po w=1.41 l=34.37

* Build segment 4, 16 unit strips
XRS4_1 n5 s4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_2 s4_1 s4_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_3 s4_2 s4_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_4 s4_3 s4_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_5 s4_4 s4_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_6 s4_5 s4_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_7 s4_6 s4_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_8 s4_7 s4_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_9 s4_8 s4_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_10 s4_9 s4_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_11 s4_10 s4_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_12 s4_11 s4_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_13 s4_12 s4_13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_14 s4_13 s4_14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_15 s4_14 s4_15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS4_16 s4_15 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865

* Build segment 3, 8 unit strips
XRS3_1 n4 s3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS3_2 s3_1 s3_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS3_3 s3_2 s3_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS3_4 s3_3 s3_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS3_5 s3_4 s3_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS3_6 s3_5 s3_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS3_7 s3_6 s3_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS3_8 s3_7 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865

* Build segment 2, 4 unit strips
XRS2_1 n3 s2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS2_2 s2_1 s2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS2_3 s2_2 s2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS2_4 s2_3 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865

* Build segment 1, 2 unit strips
XRS1_1 n2 s1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865
XRS1_2 s1_1 n1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.865

* Build segment 0, 1 unit strip
XRS0_1 n1 REF VSS sky130_fd_pr__res_high_po w=1.41 l=4.865

* Short segment 4 when GT4 is low, 12 fingers in parallel
XS4_1 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_2 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_3 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_4 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_5 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_6 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_7 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_8 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_9 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_10 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_11 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS4_12 n5 g4 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58

* Short segment 3 when GT3 is low, 12 fingers in parallel
XS3_1 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_2 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_3 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_4 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_5 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_6 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_7 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_8 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_9 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_10 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_11 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS3_12 n4 g3 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58

* Short segment 2 when GT2 is low, 12 fingers in parallel
XS2_1 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_2 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_3 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_4 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_5 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_6 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_7 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_8 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_9 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_10 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_11 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS2_12 n3 g2 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58

* Short segment 1 when GT1 is low, 12 fingers in parallel
XS1_1 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_2 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_3 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_4 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_5 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_6 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_7 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_8 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_9 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_10 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_11 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS1_12 n2 g1 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58

* Short segment 0 when GT0 is low, 12 fingers in parallel
XS0_1 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_2 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_3 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_4 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_5 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_6 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_7 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_8 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_9 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_10 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_11 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58
XS0_12 n1 g0 REF VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.90 as=2.90 pd=20.58 ps=20.58

* Drive switch gates, GT inverted
XDP0 g0 GT0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN0 g0 GT0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1 g1 GT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1 g1 GT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2 g2 GT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 g2 GT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP3 g3 GT3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN3 g3 GT3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP4 g4 GT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN4 g4 GT4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
Cw_rb1 rb1 VSS 2f
Cw_rb2 rb2 VSS 2f
Cw_rb3 rb3 VSS 2f
Cw_rb4 rb4 VSS 2f
Cw_rb5 rb5 VSS 2f
Cw_rb6 rb6 VSS 2f
Cw_rb7 rb7 VSS 2f
Cw_rb8 rb8 VSS 2f
Cw_rb9 rb9 VSS 2f
Cw_s4_1 s4_1 VSS 1f
Cw_s4_2 s4_2 VSS 1f
Cw_s4_3 s4_3 VSS 1f
Cw_s4_4 s4_4 VSS 1f
Cw_s4_5 s4_5 VSS 1f
Cw_s4_6 s4_6 VSS 1f
Cw_s4_7 s4_7 VSS 1f
Cw_s4_8 s4_8 VSS 1f
Cw_s4_9 s4_9 VSS 1f
Cw_s4_10 s4_10 VSS 1f
Cw_s4_11 s4_11 VSS 1f
Cw_s4_12 s4_12 VSS 1f
Cw_s4_13 s4_13 VSS 1f
Cw_s4_14 s4_14 VSS 1f
Cw_s4_15 s4_15 VSS 1f
Cw_s3_1 s3_1 VSS 1f
Cw_s3_2 s3_2 VSS 1f
Cw_s3_3 s3_3 VSS 1f
Cw_s3_4 s3_4 VSS 1f
Cw_s3_5 s3_5 VSS 1f
Cw_s3_6 s3_6 VSS 1f
Cw_s3_7 s3_7 VSS 1f
Cw_s2_1 s2_1 VSS 1f
Cw_s2_2 s2_2 VSS 1f
Cw_s2_3 s2_3 VSS 1f
Cw_s1_1 s1_1 VSS 1f
Cw_n1 n1 VSS 10f
Cw_n2 n2 VSS 10f
Cw_n3 n3 VSS 10f
Cw_n4 n4 VSS 10f
Cw_n5 n5 VSS 10f
Cw_g0 g0 VSS 8f
Cw_g1 g1 VSS 8f
Cw_g2 g2 VSS 8f
Cw_g3 g3 VSS 8f
Cw_g4 g4 VSS 8f

.ends bazvi_gain
