* bazvi_amp: folded-cascode amplifier with class-AB gate drive

.subckt bazvi_amp VDD VSS PD INP INN GP GN X IB
* X has no device inside. A Miller capacitor from X to GP or GN only adds to
* the load at X, since the push-pull gain into R is 1 to 3; 0.3 pF cost 13 deg.
* PD at VDD powers the block down; the bias must then hold IB at VDD.

* Hold IB with a PMOS diode
* w=4 l=8 unit: 1.5 uA at 0.37 V VDSAT, long for matching
XMPB0 IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror IB into the fold sources
* Four units each side: 6 uA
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
* w=20 l=4: about 60 uS at 3 uA, 80 um2 for offset
XMN1 fb INP sp VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 fa INN sn VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* l=5: about 1.25 kohm, gm1 near 59 uS at 3 uA; 62.5 deg at ss_rlow, 65 deg at 3.75 kohm
XRS1 sp tail VSS sky130_fd_pr__res_high_po w=1.41 l=5
XRS2 sn tail VSS sky130_fd_pr__res_high_po w=1.41 l=5

* Integrate the input error in parallel with the pair
* A weak-inversion native pair charges C_I at ci, and a long-channel pair from
* ci adds its current into the folds beside the main pair's, so the first stage
* reads gm1 (1 + wz/s) with wz = gm_a gm_b / (gm1 C_I), about 80 kHz at tt.
* w=4 l=4: gm_a near 3.6 uS at 0.125 uA a side; its INN gate sits on X, so
* it is kept small and the trim removes its offset
XMA1 da INP sa VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 ci INN sa VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A third of an NMOS unit's width: 0.25 uA
XMAT sa n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* w=20 l=4: VSG 1.07 V at ss_cold keeps the pair's drains above 1.9 V at 3.0 V
XMAL1 da da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMAL2 ci da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* C_I, 0.31 pF, to VDD like the load it balances against
XCI ci VDD sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
* w=1 l=10: gm_b near 3 uS at 0.75 uA a side, linear over about 0.5 V;
* da is the balance point, where the pair's mirror sees equal drains
XMB1 fb ci tb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 fa da tb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Its tail, two NMOS units (1.5 uA, gm1 times 4 sigma of the pairs' offset
* difference), sits with the generated reference units below.
* Return the standing current to each fold, 0.75 uA
* w=4 l=16: the fold unit at twice its length, so the folds see no net DC,
* the push-pull idle does not move, and the source keeps the fold units'
* VDSAT; a half-width unit ran 0.01 V into its margin at ff_rhigh, 0 C.
XMBS1 fb IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS2 fa IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clamp ci within about 0.4 V of the balance point
* Native diodes each way, which conduct only well away from balance
XMCL1 ci ci da VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL2 da da ci VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense whether the aux pair, and so the main pair, is in its linear range
* Half copies of the INP side's current against 20 % and 80 % of the aux tail:
* k1 is high above 20 %, k2 above 80 %, about +-50 mV of input error.
XMKP1 k1 da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKN1 k1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP2 k2 da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKN2 k2 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold both low in power-down, where their currents stop
XMKZ1 k1 PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKZ2 k2 PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decode the range and the wake-up state, static gates at VDD levels
* w=1 l=1 throughout: the gates carry no current at rest. The state only
* releases ci, so the operating point cannot depend on it. A switch that
* opened the aux output while out of range made it depend on the state, and
* the operating point then failed to converge.
* k2b = not k2
XMIK2P k2b k2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIK2N k2b k2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outb = not (k1 and k2b), low while in range
XMNDP1 outb k1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDP2 outb k2b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDN1 outb k1 nd1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDN2 nd1 k2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inr = not outb
XMIRP inr outb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRN inr outb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold wk high from power-down until the loop first comes into range
* wk is a charge on gate capacitance, set by PD and cleared by inr, not a
* latch: a regenerative latch here stopped the operating point converging.
XMWS wk pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWR wk inr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWIP wakeb wk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWIN wakeb wk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rest ci on da from power-down until the loop first comes into range
* A PMOS switch, since ci and da sit 1.9 to 2.8 V up, where an NMOS with its
* gate at VDD has too little overdrive.
XMSW3 ci wakeb da VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* w=4 l=6: 0.25 V VDSAT at 3 uA; gates at nc (wide swing)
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

* Couple GP and GN, 12 x 1.25 pF MIM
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
XCB9 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB10 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB11 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB12 GP GN sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Clamp GP above the level of twice the full-scale current
* An input driven past the range pulls both gates to VSS, and the fold then
* needs some 13 us to slew GP back up; the clamp keeps GP, and through the
* floating NMOS GN, near their running levels. r1 sits one push-pull VSG at
* 10 uA a unit below VDD, and XMGC starts to conduct as GP falls past it.
* Replica w=0.75 l=16: 1/40 of the push-pull unit's W at 0.25 uA
XMGR r1 r1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* Sink 0.375 uA from r1, half an NMOS unit
XMGK r1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
* Feed the level-shift diode, 0.1 uA
XMGS r2 IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Diode w=2 l=2 lifts r2 one VGS above r1; the clamp, five times wider,
* conducts from just below r1 and holds GP within about 0.15 V at 6 uA
XMGD r2 r2 r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGC VDD r2 GP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Copy the push-pull units for the references and the sinks on n1
* The tail and both PMOS-side sinks copy n1, so they are drawn in whole
* NMOS units: any other geometry would move their currents with the unit.
* Begin class-AB reference units, generated by scripts/gen_mirror.py
* PMOS reference diode, 1.5 uA: the push-pull unit's density at 0.75 uA, 2 x pmos unit
XMPD11 p1 p1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPD12 p1 p1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
* NMOS reference diode, 1.5 uA: the push-pull unit's density at 0.75 uA, 2 x nmos unit
XMND31 n1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMND32 n1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
* input pair tail, 6 uA, 8 x nmos unit
XMNT1 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNT2 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNT3 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNT4 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNT5 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNT6 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNT7 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNT8 tail n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
* PMOS reference stack sink, 1.5 uA, 2 x nmos unit
XMNK11 vbfp n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNK12 vbfp n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
* PMOS cascode bias sink, 0.75 uA, 1 x nmos unit
XMNK21 vbpc n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
* integrator transconductor tail, 1.5 uA, 2 x nmos unit
XMBT1 tb n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMBT2 tb n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
* End class-AB reference units

* Stack the PMOS reference, 1.5 uA
* Copy of the floating PMOS, well at its own source
XMPD2 vbfp vbfp p1 p1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Stack the NMOS reference, 1.5 uA
* One PMOS unit: 1.5 uA
XMPS1 vbfn IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Copy of the floating NMOS; its source sits near GN at idle
XMND4 vbfn vbfn n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bias the PMOS cascodes from a fold-source replica, 0.75 uA
* A fold source and its cascode share VDD - GP, about 1.0 V at ff and 70 C,
* which leaves 0.32 V above their two VDSATs at 1.5 times IB for both 0.1 V
* margins. A diode alone moved the fold sources' VSD with its own square root,
* 0.53 to 0.83 V over 0.7 to 1.5 times IB, and starved the cascodes.
* Source copy w=2.2 l=8: the fold unit's gate and length; 0.75 uA is about 0.9
* of its saturated current, so it runs in triode at about 0.73 of their VDSAT.
XMPRT vbr IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
* Diode w=0.53 l=4: the cascode's length at about 9 times its density; its
* extra VSG, about 0.25 V, adds the rest of VDSAT and the margin.
XMPRD vbpc vbpc vbr VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.53 l=4 ad=0.1537 as=0.1537 pd=1.64 ps=1.64

* Bias the NMOS cascodes, 0.75 uA
* Half a PMOS unit
XMPS2 vbnc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=0.84 l=20: leaves the bottom mirror 0.3 V of VDS
XMNBC vbnc vbnc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Invert PD for the PMOS clamps
* w=1 l=1: PD is a static pin, so the pair needs no speed
XMPI pdb PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clamp GP and vbfp to VDD, GN and vbfn to VSS in power-down
* This turns off the push-pull pair, both output arrays and the floating pair.
* w=1 l=1: about 1 fF on each node, against 12.6 to 25 pF on GP and GN; on,
* each holds its node within 1 mV of its rail.
XMPZG GP pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPZF vbfp pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNZG GN PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNZF vbfn PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clamp n1 to VSS as well, so every sink on it stops at once
* Left to itself, n1 and its 10 pF of unit gates drain through their diodes,
* and the vbfp sinks drew 9.5 nA through the vbfp clamp 150 to 200 us later.
XMNZN n1 PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
Cw_vbr vbr VSS 2f
Cw_vbnc vbnc VSS 5f
Cw_pdb pdb VSS 5f
Cw_sa sa VSS 3f
Cw_da da VSS 5f
Cw_ci ci VSS 5f
Cw_tb tb VSS 5f
Cw_k1 k1 VSS 3f
Cw_k2 k2 VSS 3f
Cw_k2b k2b VSS 2f
Cw_outb outb VSS 2f
Cw_inr inr VSS 2f
Cw_wk wk VSS 2f
Cw_wakeb wakeb VSS 3f
Cw_r1 r1 VSS 3f
Cw_r2 r2 VSS 3f
* Coupling MIM bottom plate to the substrate
Cw_cb GN VSS 150f
.ends bazvi_amp
