* ----------------------------------------------------------------------------------------------
* papcal_pump: decision-timed charge pumps of the two wells
* ----------------------------------------------------------------------------------------------

* ---- gates (standard sizes, l=0.13u)
.subckt papcal_pump_inv VDD VSS Y A
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends papcal_pump_inv

.subckt papcal_pump_nand2 VDD VSS Y A B
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=1u l=0.13u
XNB n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends papcal_pump_nand2

.subckt papcal_pump_nand3 VDD VSS Y A B C
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=1.5u l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w=1.5u l=0.13u
XNC n2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends papcal_pump_nand3

.subckt papcal_pump_nor2 VDD VSS Y A B
XPA Y A p1 VDD sg13_lv_pmos w=2u l=0.13u
XPB p1 B VDD VDD sg13_lv_pmos w=2u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends papcal_pump_nor2

* ---- clocked comparators (StrongARM), set-reset outputs, evaluate while CK is high
* Two buffers before the latch: a latch's input load depends on its state (Miller), and on
* slow races that load decided for or against the last decision.
* NMOS input: Q high when INP > INN. EN low: the pair's channel lifted to VDD, so gates on
* the wells see Vgs <= 0 (no gate tunnelling in hold).
.subckt papcal_pump_san VDD VSS INP INN CK EN Q QB
XT t CK VSS VSS sg13_lv_nmos w=2u l=0.13u
XHT t EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* pair w=2u l=0.5u: sigma 3.9 mV
XI1 d1 INP t VSS sg13_lv_nmos w=2u l=0.5u
XI2 d2 INN t VSS sg13_lv_nmos w=2u l=0.5u
XL1 x1 x2 d1 VSS sg13_lv_nmos w=1u l=0.13u
XL2 x2 x1 d2 VSS sg13_lv_nmos w=1u l=0.13u
XM1 x1 x2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XM2 x2 x1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XR1 x1 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR2 x2 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR3 d1 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR4 d2 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB1 VDD VSS y1 x1 papcal_pump_inv
XB2 VDD VSS y2 x2 papcal_pump_inv
XB3 VDD VSS z1 y1 papcal_pump_inv
XB4 VDD VSS z2 y2 papcal_pump_inv
XSQ VDD VSS Q z1 QB papcal_pump_nand2
XSR VDD VSS QB z2 Q papcal_pump_nand2
.ends papcal_pump_san


* ---- guard follower: OUT = IN, runs while ON is high (hold only)
* Two stages: the output PMOS reaches VDD with stage 1 still balanced (a 5T follower
* cannot: its mirror goes triode near VDD, >100 mV off).
* Stage-2 density about 1/3 of the mirror diode's: systematic offset ~0.5 mV at ff.
.subckt papcal_pump_guard VDD VSS IN OUT ON VB
XIO onb ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIN onb ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pair w=0.5u l=16u: 8 um^2 as before (sigma ~1.8 mV), Vgs ~0.36 V in weak inversion, so
* with IN at VDD the tail sits low enough for o1 to turn XGO on (w=4u l=2u: 49 mV short)
XGA o1m OUT t VSS sg13_lv_nmos w=0.5u l=16u
XGB o1 IN t VSS sg13_lv_nmos w=0.5u l=16u
* mirror w=8u l=2u: Vsg ~0.19 V, XGB keeps ~4 UT of Vds at IN = VDD
XGM o1m o1m VDD VDD sg13_lv_pmos w=8u l=2u
XGD o1 o1m VDD VDD sg13_lv_pmos w=8u l=2u
* tail ~1/80 of a VBN unit, no switch under it (a switch left t floating); VB is gated instead
XGT t VB VSS VSS sg13_lv_nmos w=0.5u l=20u
* 54 fF on t: the tail's channel charge, forming as VB rose, took t to 5 V at ff when t held
* only its junctions (doc/notes/guard-tail-node.md)
XCT t VSS cap_cmim w=6u l=6u
* off: XGO's source cut, OUT holds its last value. Pulling o1 to VDD instead kicked OUT, through
* XCC, 0.3 V over VDD at ss (doc/notes/guard-tail-node.md)
XGE sgo onb VDD VDD sg13_lv_pmos w=2u l=0.13u
XGO OUT o1 sgo VDD sg13_lv_pmos w=32u l=2u ng=4
* sink ~1/130 of a unit (~0.1 uA at ff): at IN = VDD XGO sources it in triode, and the
* output falls short by about its current times XGO's on-resistance (1/40: 12 mV); still
* 10 x the up switch's leak into OUT at ff (~10 nA)
XGK OUT VB VSS VSS sg13_lv_nmos w=0.3u l=20u
* Miller ~0.7 pF: o1 carries XGO's 0.2 pF and OUT ~0.1 pF, so stage 2's pole sits at a few
* MHz on the small sink; unity gain ~0.3 MHz (54 fF: 6-10 deg, row stability)
XCC OUT o1 cap_cmim w=22u l=22u
.ends papcal_pump_guard

.subckt papcal_pump VDD VSS SP SN CLKL CAL GEAR PD_A VBN VREST W1 W2 VLO
* ---- enables
XI0 VDD VSS pdb PD_A papcal_pump_inv
XE0 VDD VSS nen CAL pdb papcal_pump_nand2
XE1 VDD VSS en nen papcal_pump_inv
XE2 VDD VSS nenc en GEAR papcal_pump_nand2
XE3 VDD VSS enc nenc papcal_pump_inv
* guards in hold only, from the first CAL on: on from PD_A's fall, the tail's channel formed
* as VB rose and pumped the floating t to 2.9 V at ff (doc/notes/guard-tail-node.md)
* wake latch: pnd set by PD_A, cleared by CAL; ratioed, as papcal_wellhold's
XLA1 pnd pndb VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XLA2 pnd pndb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLB1 pndb pnd VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XLB2 pndb pnd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLS pndb PD_A VSS VSS sg13_lv_nmos w=1u l=0.13u
XLR pnd CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XE4 VDD VSS gon pnd CAL papcal_pump_nor2
XE5 VDD VSS gonb gon papcal_pump_inv
* guards' bias: the filtered VBN while on, VSS while off, so tail and sink stop and OUT holds.
* With the sink on through CAL, OUT fell to VSS and drew SU1 after it through XGS's off leakage:
* calerr's 100 ns clock stops moved a well 1.0-1.6 mV at ss (doc/notes/guard-tail-node.md)
XGV1 vbg gon vbt VSS sg13_lv_nmos w=1u l=0.13u
XGV2 vbg gonb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ck: evaluation phase while CAL; ckc: comparators' phase (CLKL low)
XC0P ckn CLKL VDD VDD sg13_lv_pmos w=2u l=0.13u
XC0Q ckn en VDD VDD sg13_lv_pmos w=2u l=0.13u
XC0N ckn CLKL c0 VSS sg13_lv_nmos w=2u l=0.13u
XC0M c0 en VSS VSS sg13_lv_nmos w=2u l=0.13u
XC1P ck ckn VDD VDD sg13_lv_pmos w=4u l=0.13u
XC1N ck ckn VSS VSS sg13_lv_nmos w=2u l=0.13u
XC2 VDD VSS ckc CLKL nen papcal_pump_nor2

* ---- local bias: VBN through an RC, so switched mirrors do not kick the preamp's VBN
XRB VBN vbt VSS rppd w=0.5u l=40u
XCB vbt VSS cap_cmim w=18u l=18u

* ---- completion, read as a difference
* MA conducts only when SP exceeds SN by an NMOS threshold (~0.45-0.55 V), SP near VDD
* with SN near 0: never on the common-mode plateau, where SP = SN.
XPA dan ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XKA dan deca VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMA dan SP ya VSS sg13_lv_nmos w=1u l=0.13u
XFA ya en SN VSS sg13_lv_nmos w=1u l=0.13u
XDAP deca dan VDD VDD sg13_lv_pmos w=3u l=0.13u
XDAN deca dan VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB dbn ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XKB dbn decb VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMB dbn SN yb VSS sg13_lv_nmos w=1u l=0.13u
XFB yb en SP VSS sg13_lv_nmos w=1u l=0.13u
XDBP decb dbn VDD VDD sg13_lv_pmos w=3u l=0.13u
XDBN decb dbn VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* ---- packet widths: two ramps from the decision, one for the up path, one for the down
* path, each 4 sub-units + 43 kohm (long) or 6 + 29 kohm (short, ~0.6 x long). cmh, known
* before the decision, picks short for up and long for down; cml the reverse. The steering
* gates read the ramps themselves (a detector and mux in the path added 0.3 ns).
* Half the ramp current from a resistor: the trip swing is ~VDD/2, so with sinks alone the
* width (and the step) went with VDD, 0.87 / 1.07 at ss / ff; a resistor's current goes with
* VDD/R, and half of each holds the step within a few %.
* Switches on the drain side: switched sources kicked the filtered VBN through the sinks'
* gates (~9 fC a packet, ~90 mV off on average through its 20 kohm).
XPU1 xu deca pu1 VDD sg13_lv_pmos w=1u l=0.13u
XPU2 pu1 decb VDD VDD sg13_lv_pmos w=1u l=0.13u
XSUA xu deca xum VSS sg13_lv_nmos w=1.5u l=0.13u
XSUB xu decb xum VSS sg13_lv_nmos w=1.5u l=0.13u
XTU xum vbt VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XRU xum VSS VSS rppd w=0.5u l=82u
XSU2 xum cmh xut VSS sg13_lv_nmos w=1.5u l=0.13u
XTU2 xut vbt VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XRU2 xut VSS VSS rppd w=0.5u l=165u
XCXU xu VSS cap_cmim w=1.8u l=1.8u
XPD1 xd deca pd1 VDD sg13_lv_pmos w=1u l=0.13u
XPD2 pd1 decb VDD VDD sg13_lv_pmos w=1u l=0.13u
XSDA xd deca xdm VSS sg13_lv_nmos w=1.5u l=0.13u
XSDB xd decb xdm VSS sg13_lv_nmos w=1.5u l=0.13u
XTD xdm vbt VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XRD xdm VSS VSS rppd w=0.5u l=82u
XSE2 xdm cml xdt VSS sg13_lv_nmos w=1.5u l=0.13u
XTD2 xdt vbt VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XRD2 xdt VSS VSS rppd w=0.5u l=165u
XCXD xd VSS cap_cmim w=1.8u l=1.8u

* ---- common-mode loop (R4) and floor
* cmh: (W1 + W2)/2 above VREST. Two pairs, W1 against VREST and W2 against VREST, each with
* its own tail, drains crossed: the sign of f(W1 - VREST) + f(W2 - VREST) is the sign of
* W1 + W2 - 2 VREST for any odd f, so no linearity is needed (one shared tail would read
* I(W1) + I(W2) against 2 I(VREST): a d^2/2Vov error, tens of mV with the wells 0.2 V apart).
* Sources degenerated (2 x 50 kohm a pair): the pair stays unsaturated to |d| ~0.3 V.
* Loads 100 kohm: gain ~2 into the comparator. Runs while CAL only (4 uA).
XCA1 cp W1 ca1 VSS sg13_lv_nmos w=1u l=1u
XCA2 cn VREST ca2 VSS sg13_lv_nmos w=1u l=1u
XRA1 ca1 ta VSS rhigh w=0.5u l=36.8u
XRA2 ca2 ta VSS rhigh w=0.5u l=36.8u
XCB1 cp W2 cb1 VSS sg13_lv_nmos w=1u l=1u
XCB2 cn VREST cb2 VSS sg13_lv_nmos w=1u l=1u
XRB1 cb1 tb VSS rhigh w=0.5u l=36.8u
XRB2 cb2 tb VSS rhigh w=0.5u l=36.8u
* tails ~2 uA each, long (l=5u): the two tails sit at different Vds (the pairs 0.3 V apart
* in common mode), and a 10 % current difference moved the threshold by ~20 mV
XTCA ta vbt tas VSS sg13_lv_nmos w=1.2u l=5u
XTCB tb vbt tbs VSS sg13_lv_nmos w=1.2u l=5u
XSCA tas en VSS VSS sg13_lv_nmos w=1u l=0.13u
XSCB tbs en VSS VSS sg13_lv_nmos w=1u l=0.13u
XRLP VDD cp VSS rhigh w=0.5u l=36.8u
XRLN VDD cn VSS rhigh w=0.5u l=36.8u
* hold: sources lifted to VDD, so the gates on the wells see Vgs <= 0
XHTA ta en VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XHTB tb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* 30 fF: the comparator's channel charge on these 100 kohm nodes
XCCP cp VSS cap_cmim w=4.5u l=4.5u
XCCN cn VSS cap_cmim w=4.5u l=4.5u
XLC VDD VSS cn cp ckc en cmh cml papcal_pump_san
* fl1, fl2: the well above VLO; no down packet without it (hard floor)
XLF1 VDD VSS W1 VLO ckc en fl1 fl1b papcal_pump_san
XLF2 VDD VSS W2 VLO ckc en fl2 fl2b papcal_pump_san
* ---- steering: decision 1 (SP high, deca) -> W1 down, W2 up; decision 0 -> W1 up, W2 down
* each packet ends at its ramp or at the CLKL fall (ck); down packets need the floor
XF1 VDD VSS ckf1n ck fl1 papcal_pump_nand2
XF2 VDD VSS ckf2n ck fl2 papcal_pump_nand2
XF3 VDD VSS ckf1 ckf1n papcal_pump_inv
XF4 VDD VSS ckf2 ckf2n papcal_pump_inv
XU1 VDD VSS gu1 decb xu ck papcal_pump_nand3
XU2 VDD VSS gu2 deca xu ck papcal_pump_nand3
XV1 VDD VSS gd1n deca xd ckf1 papcal_pump_nand3
XV2 VDD VSS gd2n decb xd ckf2 papcal_pump_nand3
XW1 VDD VSS gd1 gd1n papcal_pump_inv
XW2 VDD VSS gd2 gd2n papcal_pump_inv

* ---- reference: 8 sub-units coarse, 1 fine (GEAR low), from the filtered VBN
XRF vbu vbt rf VSS sg13_lv_nmos w=1u l=1u
XRFS rf en VSS VSS sg13_lv_nmos w=1u l=0.13u
XRC vbu vbt rc VSS sg13_lv_nmos w=7u l=1u ng=7
XRCS rc enc VSS VSS sg13_lv_nmos w=4u l=0.13u
* up mirror: MUD 4 fingers, MUi 3 fingers (30 uA coarse, 3.75 fine)
XMUD vbu vbu VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XPVU vbu en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCVU vbu VDD cap_cmim w=10u l=10u
* down mirror: PMOS copy of MUD into the NMOS diode MDD (VBD), MDi 3/4 of MDD
XMPB vbdp vbu VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMDD vbdp vbdp mdd VSS sg13_lv_nmos w=8u l=1u ng=4
XMDS mdd en VSS VSS sg13_lv_nmos w=4u l=0.13u
XVDS vbdp en vbd VSS sg13_lv_nmos w=2u l=0.13u
* hold: VBD on VBN, so the sinks' gates sit ~0.5 V below the wells (gate-drain tunnelling
* at Vdg ~1.3 V would be ~20 pA a um at ff)
XVDH vbd nen VBN VSS sg13_lv_nmos w=0.5u l=0.13u
XCVD vbd VSS cap_cmim w=10u l=10u

* ---- well 1
* up: MU1 drain on the well, source switched from VDD; between packets SU1 settles at
* VBU + |Vtp| through MU1 (a fixed charge a packet). Hold: SU1 on the guard, so MU1 sits
* at Vds ~ 0 (at a well at VDD no gate at or below VDD turns it off).
XSW1 su1 gu1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMU1 W1 vbu su1 VDD sg13_lv_pmos w=8.1u l=0.5u ng=3
XGS1 su1 en g1 VDD sg13_lv_pmos w=0.5u l=0.13u
XGU1 VDD VSS W1 g1 gon vbg papcal_pump_guard
* down: MD1 drain on the well, source switched to VSS. Hold: source lifted to VDD, gate on
* VBN: Vgs <= -0.4 V to both ends.
XMD1 W1 vbd sd1 VSS sg13_lv_nmos w=6.8u l=1u ng=3
XSD1 sd1 gd1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XHD1 sd1 en VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- well 2
XSW2 su2 gu2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMU2 W2 vbu su2 VDD sg13_lv_pmos w=8.1u l=0.5u ng=3
XGS2 su2 en g2 VDD sg13_lv_pmos w=0.5u l=0.13u
XGU2 VDD VSS W2 g2 gon vbg papcal_pump_guard
XMD2 W2 vbd sd2 VSS sg13_lv_nmos w=6.8u l=1u ng=3
XSD2 sd2 gd2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XHD2 sd2 en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends papcal_pump
