* bazvi_bias: beta-multiplier bias with CTAT trim share and power-down

.subckt bazvi_bias VDD VSS PD IB_AMP IB_DAC VCP VCN
* PD at VDD powers the block down: the core, start-up and CTAT cell stop and
* every output rests at the rail that turns its load off. PD at VSS runs it.

* Power-down control
* Invert PD for the PMOS pull-ups; w=1 l=1 drives a few small gates, leaks little
XMPI pdb PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold the core off: pa to VDD, nd to VSS; pb and nc follow through RP and RN
XMPPA pa pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPD nd PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clear sd, so that the start-up fires as soon as PD falls
XMNSD sd PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Discharge cg, whose 0.8 pF would keep the CTAT cell running
XMNCG cg PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Lift cd, so that its copies carry no leakage-level current
XMPCD cd pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Park the outputs: IB_AMP, IB_DAC and VCP at VDD, VCN at VSS
XMPOA IB_AMP pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOD IB_DAC pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOP VCP pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNON VCN PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Beta-multiplier core, 1 uA per branch
* Cascode both mirrors: the bare L = 20 mirror still moved the core 2.5 %
* over 3.0 to 3.6 V. RP and RN bias the cascodes from the branch current.
* pmos main w=10 l=20: long, low mismatch; the unit of every PMOS copy
XMP1 xp1 pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 xp2 pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pmos cascode w=10 l=4: low VSG leaves about 0.4 V across the main device
XMPC1 nc pb xp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC2 pa pb xp2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* RP, 250 kohm: drops the cascode gate pb 0.25 V below pa
XRP1 pa rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=275
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=275
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=1.41 l=275
XRP4 rp3 pb VSS sky130_fd_pr__res_high_po w=1.41 l=275
* RN, 250 kohm: lifts the cascode gate nc 0.25 V above nd
XRN1 nc rn1 VSS sky130_fd_pr__res_high_po w=1.41 l=275
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=1.41 l=275
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=1.41 l=275
XRN4 rn3 nd VSS sky130_fd_pr__res_high_po w=1.41 l=275
* nmos cascode w=10 l=4, one per branch, so both mains see the same VDS
XMNC1 nd nc xn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 pb nc xn2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nmos main w=10 l=20: the unit of every NMOS copy
XMN1 xn1 nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* four units in parallel: K = 4
XMN2A xn2 nd nr VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2B xn2 nd nr VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2C xn2 nd nr VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2D xn2 nd nr VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* core resistor, four equal strips: sets 1 uA
XRB1 nr rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=90
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=90
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=90
XRB4 rb3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=90

* Start-up
* Pull sd high once the core runs; the native load sinks only nA
XMPD sd pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMND sd VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Inject into nc while sd is low; VSG is near 0 V once sd is high
XMPS nc sd si VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Open the injection path while PD is high, since sd is then held low
* w=2 l=1: drops little in series with the w=1 l=4 injector
XMPSG si PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_AMP sum, 0.75 uA: a PTAT share plus a CTAT share, as for IB_DAC
* A copy of the core alone goes as 1/(mu R^2) and spread 1.95 times over the
* corners. The CTAT share is VGS/R and carries most of the sum; the PTAT share
* offsets its fall with temperature, so the sum goes nearly as 1/R: 1.22 to
* 1.89 uA of IB_AMP over the corners. Half of IB_AMP keeps the branch's own cost low.
* PTAT share w=1.5 l=20: 0.15 uA, a fifth; more raises IB_AMP hot, less raises it at ss
XMPAP xap pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
* CTAT share w=6.7 l=20: 0.6 uA from the cd diode
XMPAT xap cd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
* one cascode at pb for both shares, w=20 l=8
* At l=2 its impact-ionisation current moved IB_AMP 3.4 % over 3.0 to 3.6 V at ss.
XMPAPC asum pb xap VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* sum diode w=7.5 l=20: the core's density at 0.75 uA
XMNAS asum asum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58

* IB_AMP sink, 1.5 uA: two copies of the sum diode
* The amplifier scales every current from IB_AMP, the push-pull idle too; 1.5 uA
* sets a 0.75 uA idle, which shortens the loop's delay through crossover at 25 kHz.
XMNA1 ka asum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNA2 ka asum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
* cascode w=15 l=4: MNC1's density at 1.5 uA
XMNAC IB_AMP nc ka VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* CTAT cell: VGS(MNG) across RC, about 0.9 uA
* Bias MNG from the core, 0.25 uA
XMPG cg pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNG cg cs VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Follower drives RC so that V(cs) = VGS(MNG)
XMNF cd cg cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC cd cd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CTAT resistor, eight equal strips
XRC1 cs rc1 VSS sky130_fd_pr__res_high_po w=1.41 l=500
XRC2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=1.41 l=500
XRC3 rc2 rc3 VSS sky130_fd_pr__res_high_po w=1.41 l=500
XRC4 rc3 rc4 VSS sky130_fd_pr__res_high_po w=1.41 l=500
XRC5 rc4 rc5 VSS sky130_fd_pr__res_high_po w=1.41 l=500
XRC6 rc5 rc6 VSS sky130_fd_pr__res_high_po w=1.41 l=500
XRC7 rc6 rc7 VSS sky130_fd_pr__res_high_po w=1.41 l=500
XRC8 rc7 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=500
* Compensate the cell loop at cg, 0.8 pF
XCG cg VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* IB_DAC sum, 200 nA: PTAT share plus CTAT share, cascoded at pb
* share w=0.78 l=20: about 105 nA each; equal shares cancel the drift
XMPSP xsp pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.78 l=20 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
XMPSPC sum pb xsp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSC xsc cd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.78 l=20 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
XMPSCC sum pb xsc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS sum sum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IB_DAC sink, 1:1 with MNS
XMNO kd sum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC IB_DAC nc kd VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCN leg, 0.5 uA: diode plus 375 kohm
* 375 kohm holds the NMOS units 0.15 V above VDSAT at ss, 0 C and 7 uA
XMPN VCN pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRV1 VCN rv1 VSS sky130_fd_pr__res_high_po w=1.41 l=330
XRV2 rv1 rv2 VSS sky130_fd_pr__res_high_po w=1.41 l=330
XRV3 rv2 rv3 VSS sky130_fd_pr__res_high_po w=1.41 l=330
XRV4 rv3 rv4 VSS sky130_fd_pr__res_high_po w=1.41 l=330
XRV5 rv4 vcnd VSS sky130_fd_pr__res_high_po w=1.41 l=330
* long diode: strong inversion keeps VGS flat over corners
XMNV vcnd vcnd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCP replica, 0.75 uA
* VDD - VCP = I R + VSG of a cascode copy at the output cascodes' full-scale
* density, so the output units keep I R, about 0.6 V, across them. A diode on
* the core current let the units' VSD run from 0.33 to 0.61 V over the corners.
* I is one third PTAT and two thirds CTAT share. The CTAT share is VGS/R, so its
* I R ignores the sheet; the PTAT third holds I R flat from 0 to 70 C.
XMPRP xrp pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=20 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPRPC rsum pb xrp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPRC xrc cd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMPRCC rsum pb xrc VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sum diode and its 1:1 sink, w=5 l=8 for matching
XMNR rsum rsum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNRO kr rsum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNROC VCP nc kr VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R, 790 kohm in twelve strips
XRD1 VDD rd1 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD7 rd6 rd7 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD8 rd7 rd8 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD9 rd8 rd9 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD10 rd9 rd10 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD11 rd10 rd11 VSS sky130_fd_pr__res_high_po w=1.41 l=285
XRD12 rd11 rdp VSS sky130_fd_pr__res_high_po w=1.41 l=285
* cascode copy w=6.8 l=1: the w=40 cascode's density at 6 uA, bulk at VDD as theirs
XMPV VCP VCP rdp VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18

* Wire loads
CW1 pa VSS 5f
CW2 pb VSS 5f
CW3 nc VSS 5f
CW4 nd VSS 5f
CW5 xp1 VSS 2f
CW6 xp2 VSS 2f
CW7 xn1 VSS 2f
CW8 xn2 VSS 2f
CW9 nr VSS 3f
CW10 sd VSS 3f
CW11 ka VSS 2f
CW12 cg VSS 3f
CW13 cs VSS 5f
CW14 cd VSS 3f
CW15 xsp VSS 1f
CW16 xsc VSS 1f
CW17 sum VSS 3f
CW18 kd VSS 2f
CW19 vcnd VSS 2f
CW20 rsum VSS 3f
CW21 kr VSS 2f
CW22 rdp VSS 5f
CW23 xrp VSS 1f
CW24 xrc VSS 1f
CW25 pdb VSS 5f
CW26 si VSS 1f
CW27 xap VSS 2f
CW28 asum VSS 3f
.ends bazvi_bias
