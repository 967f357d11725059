* bazvi_dac: sign-magnitude zero-scale trim DAC

.subckt bazvi_dac X ZT0 ZT1 ZT2 ZT3 ZT4 IB VDD VSS

* Reference: 200 nA from IB into eight PMOS units, 25 nA each
* Self-cascode each unit: the wide upper device takes up the drain-voltage
* difference between IB and nbc, so the copy ratio holds over the supply.
* pmos unit w=1 l=20: long, so IB sits about 1.1 V below VDD
XMPR0 xpr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR1 xpr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR2 xpr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR3 xpr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR4 xpr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR5 xpr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR6 xpr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR7 xpr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upper unit w=1 l=2: ten times the main W/L
XMPRU0 IB IB xpr VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRU1 IB IB xpr VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRU2 IB IB xpr VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRU3 IB IB xpr VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRU4 IB IB xpr VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRU5 IB IB xpr VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRU6 IB IB xpr VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRU7 IB IB xpr VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Copy four units, 100 nA, into the NMOS reference
XMPF0 xpf IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1 xpf IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2 xpf IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3 xpf IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPFU0 nbc IB xpf VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPFU1 nbc IB xpf VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPFU2 nbc IB xpf VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPFU3 nbc IB xpf VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Stack cascode diode on the NMOS reference: nbc biases the steering cascodes
* cascode diode w=4 l=1: wide, so nbc sits near 1.8 V and X can fall to 1.0 V
XMNRC nbc nbc nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos unit w=1.5 l=20: 30 um2 for unit matching; four units carry 100 nA
XMNR0 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNR1 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNR2 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNR3 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PMOS cascode bias: two NMOS units pull 50 nA through a long PMOS diode
XMNP0 xnp nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNP1 xnp nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNPC pcas nbc xnp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow stacked diode, l = 40 in all: VSG near 1.55 V
XMPP1 xpp pcas VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPP2 pcas pcas xpp VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Binary sinks: 1, 2, 4 and 8 units, gates always at nb
XMS0_0 s0 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS1_0 s1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS1_1 s1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS2_0 s2 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS2_1 s2 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS2_2 s2 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS2_3 s2 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3_0 s3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3_1 s3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3_2 s3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3_3 s3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3_4 s3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3_5 s3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3_6 s3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3_7 s3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Steering cascodes: gx to X (sink, z > 0), gm to the PMOS mirror (z < 0)
* w=1 l=1: small drains keep the load on X low; off when the gate is at VSS
XMCX0 X gx0 s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCM0 pm gm0 s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCX1 X gx1 s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCM1 pm gm1 s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCX2 X gx2 s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCM2 pm gm2 s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCX3 X gx3 s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCM3 pm gm3 s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS source mirror, 1:1, four units a side
* pmos unit w=2 l=20: long for matching; sized for 375 nA at full code
XMPM0 xpm pm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM1 xpm pm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM2 xpm pm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM3 xpm pm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPMC pm pcas xpm VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO0 xpo pm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO1 xpo pm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO2 xpo pm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO3 xpo pm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output cascode: X can rise to about VDD - 0.5 V
XMPOC X pcas xpo VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering logic, w=1 l=0.5: minimum size; static pins draw no current
* Invert the sign bit
XMLSP sb ZT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLSN sb ZT4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bit 0: NAND with the sign, then inverters supplied from nbc
XMLAx0 nx0 ZT0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBx0 nx0 sb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCx0 nx0 ZT0 yx0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDx0 yx0 sb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEx0 gx0 nx0 nbc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLFx0 gx0 nx0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLAm0 nm0 ZT0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBm0 nm0 ZT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCm0 nm0 ZT0 ym0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDm0 ym0 ZT4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEm0 gm0 nm0 nbc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLFm0 gm0 nm0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bit 1: NAND with the sign, then inverters supplied from nbc
XMLAx1 nx1 ZT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBx1 nx1 sb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCx1 nx1 ZT1 yx1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDx1 yx1 sb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEx1 gx1 nx1 nbc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLFx1 gx1 nx1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLAm1 nm1 ZT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBm1 nm1 ZT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCm1 nm1 ZT1 ym1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDm1 ym1 ZT4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEm1 gm1 nm1 nbc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLFm1 gm1 nm1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bit 2: NAND with the sign, then inverters supplied from nbc
XMLAx2 nx2 ZT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBx2 nx2 sb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCx2 nx2 ZT2 yx2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDx2 yx2 sb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEx2 gx2 nx2 nbc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLFx2 gx2 nx2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLAm2 nm2 ZT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBm2 nm2 ZT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCm2 nm2 ZT2 ym2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDm2 ym2 ZT4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEm2 gm2 nm2 nbc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLFm2 gm2 nm2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bit 3: NAND with the sign, then inverters supplied from nbc
XMLAx3 nx3 ZT3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBx3 nx3 sb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCx3 nx3 ZT3 yx3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDx3 yx3 sb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEx3 gx3 nx3 nbc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLFx3 gx3 nx3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLAm3 nm3 ZT3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBm3 nm3 ZT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCm3 nm3 ZT3 ym3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDm3 ym3 ZT4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEm3 gm3 nm3 nbc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLFm3 gm3 nm3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
CW1 xpr VSS 2f
CW2 xpf VSS 2f
CW3 nbc VSS 5f
CW4 nb VSS 5f
CW5 xnp VSS 2f
CW6 pcas VSS 5f
CW7 xpp VSS 2f
CW8 pm VSS 5f
CW9 xpm VSS 2f
CW10 xpo VSS 2f
CW11 sb VSS 2f
CW12 s0 VSS 3f
CW13 gx0 VSS 1f
CW14 gm0 VSS 1f
CW15 nx0 VSS 1f
CW16 nm0 VSS 1f
CW17 yx0 VSS 1f
CW18 ym0 VSS 1f
CW19 s1 VSS 3f
CW20 gx1 VSS 1f
CW21 gm1 VSS 1f
CW22 nx1 VSS 1f
CW23 nm1 VSS 1f
CW24 yx1 VSS 1f
CW25 ym1 VSS 1f
CW26 s2 VSS 3f
CW27 gx2 VSS 1f
CW28 gm2 VSS 1f
CW29 nx2 VSS 1f
CW30 nm2 VSS 1f
CW31 yx2 VSS 1f
CW32 ym2 VSS 1f
CW33 s3 VSS 3f
CW34 gx3 VSS 1f
CW35 gm3 VSS 1f
CW36 nx3 VSS 1f
CW37 nm3 VSS 1f
CW38 yx3 VSS 1f
CW39 ym3 VSS 1f
* X wiring inside the cell
CW40 X VSS 3f
.ends bazvi_dac
