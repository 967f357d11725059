* bazvi_amp: folded-cascode amplifier with class-AB gate drive

.subckt bazvi_amp VDD VSS INP INN GP GN X IB
* X has no device inside. A Miller capacitor from X to GP or GN only adds to
* the load at X, since the push-pull gain into R is 1 to 3; 0.3 pF cost 13 deg.

* Hold IB with a PMOS diode
* w=4 l=8 unit: 1 uA at 0.3 V VDSAT, long for matching
XMPB0 IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror IB into the fold sources
* Four units each side: 4 uA
XMPT1 fa IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT2 fa IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT3 fa IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT4 fa IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT5 fb IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT6 fb IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT7 fb IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT8 fb IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sense with the degenerated native pair
* INP drains into the output-branch fold, so GP and GN fall when INP rises.
* w=20 l=4: about 42 uS at 2 uA, 80 um2 for offset
XMN1 fb INP sp VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 fa INN sn VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* l=30: about 7.5 kohm, gm1 near 33 uS for 150 kHz at ff_hot idle
XRS1 sp tail VSS sky130_fd_pr__res_high_po w=1.41 l=30
XRS2 sn tail VSS sky130_fd_pr__res_high_po w=1.41 l=30

* Sink the tail
* Four copies of the NMOS reference diode: 4 uA at 0.12 V VDSAT
XMNT1 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNT2 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNT3 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNT4 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cascode the folds
* w=20 l=4: low VSG; the long channel cuts impact-ionisation current at 0 C
XMPCA ga vbpc fa VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPCB GP vbpc fb VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Level-shift the mirror branch with a replica floating pair
* Holding ga near GP gives both cascodes the same VSD and substrate current;
* without it that current put 1 mV of offset on X at ss_cold.
XMPFR nc vbfp ga ga sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNFR ga vbfn nc VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror the folds at the bottom
* w=4 l=6: 0.2 V VDSAT at 2 uA; gates at nc (wide swing)
XMN3 m3 nc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 m4 nc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w=8 l=2 cascodes: 0.08 V VDSAT
XMNC3 nc vbnc m3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC4 GN vbnc m4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Float the class-AB pair between GP and GN
* Same sizes as their reference diodes, so idle follows the translinear loops.
* The PMOS well sits at its source GP: no body effect in the loop.
XMPF GN vbfp GP GP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNF GP vbfn GN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Couple GP and GN, 8 x 1.25 pF MIM
* At full scale the floating device holds the idle gate, so the loop sees
* one gate alone and crosses 3.5 times higher than at idle; the coupling
* brings it down. Gates move together at idle and do not charge it.
XCB1 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB2 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB3 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB4 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB5 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB6 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB7 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB8 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Stack the PMOS reference, 1 uA
* w=20 l=10 at 1 uA: the PMOS push-pull unit's density at 0.5 uA
XMPD1 p1 p1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Copy of the floating PMOS, well at its own source
XMPD2 vbfp vbfp p1 p1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* One NMOS reference unit: 1 uA
XMNK1 vbfp n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Stack the NMOS reference, 1 uA
* One PMOS unit: 1 uA
XMPS1 vbfn IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Copy of the floating NMOS; its source sits near GN at idle
XMND4 vbfn vbfn n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* w=10 l=10 at 1 uA: the NMOS push-pull unit's density at 0.5 uA
XMND3 n1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bias the PMOS cascodes, 0.5 uA
* Half an NMOS reference unit
XMNK2 vbpc n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* w=1 l=20: VSG 1.7 V, leaves the fold sources 0.45 V of VSD
XMPBC vbpc vbpc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias the NMOS cascodes, 0.5 uA
* Half a PMOS unit
XMPS2 vbnc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=0.84 l=20: leaves the bottom mirror 0.3 V of VDS
XMNBC vbnc vbnc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Estimated wire loads
Cw_fa fa VSS 5f
Cw_fb fb VSS 5f
Cw_sp sp VSS 3f
Cw_sn sn VSS 3f
Cw_tail tail VSS 5f
Cw_nc nc VSS 5f
Cw_ga ga VSS 5f
Cw_m3 m3 VSS 3f
Cw_m4 m4 VSS 3f
Cw_p1 p1 VSS 5f
Cw_vbfp vbfp VSS 5f
Cw_vbfn vbfn VSS 5f
Cw_n1 n1 VSS 10f
Cw_vbpc vbpc VSS 5f
Cw_vbnc vbnc VSS 5f
* Coupling MIM bottom plate to the substrate
Cw_cb GN VSS 150f
.ends bazvi_amp
