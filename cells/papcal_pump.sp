* papcal_pump: the two wells' charge pumps (IHP SG13G2, sg13_lv MOS)
*
* One charge packet a CLKL rising edge while CAL is high, in the latch's evaluation
* phase; no edge, no charge (R6):
*   d1 = CLKL through an inverter chain (after DOUT is valid: 0.3 ns ff .. 0.6 ns ss).
*   X  = a node precharged to VDD while d1 is low and discharged from the rise of d1 by
*        ITM (VBN units) into CT (cap_cmim) + wiring; the packet ends when X crosses the
*        detector's threshold. Meant as width = C x V / I; measured, the width still
*        follows the gates' speed (see doc/notes pump-packet-timing).
*   P  = en & d1 & xb (en = CAL & !PD_A): CLKL stopped high keeps X low, stopped low
*        keeps d1 low, CAL low keeps en low: no packet in any of these.
* Polarity: DOUT = 1 -> W1 down, W2 up; DOUT = 0 -> W1 up, W2 down.
* Four pump paths, one source each, the up side a mirror of the down side:
*   U1 (MU1 from VDD) -> W1 up,  Z1 (tail TD1) <- W1 down,
*   U2 (MU2 from VDD) -> W2 up,  Z2 (tail TD2) <- W2 down.
*   The fine-level sources run whenever PD_A is low, the coarse ones through CAL with
*   GEAR; between packets each path's node dumps into its well's guard node Gi, a
*   unity-gain copy of Wi (two-stage follower, gate input on Wi: no DC load on the well). So U and Z rest at their well's own voltage: a packet moves no charge
*   between the well and the nodes' capacitance (which made up packets 60-90 % weaker
*   than down and fine steps depend on the well's distance from VREST), and with the pump
*   off the well switches see Vds = the guard's offset only (off-leakage, R7).
*   Break before make at both edges, same for up and down: the dump switches open on
*   dA/dB = NAND(eA, nA) (eA = NAND(P, DOUT)) before a well switch closes on nA/nB =
*   NAND(P2, DOUT/DOUTB), P2 = P two inverters later, and close after it has opened.
*   During a packet the two paths not fired feed each other (cross links), so no guard
*   carries a packet's current.
* Down tails TDi: 1 sub-unit (PD_A low) + 7 (enc = CAL & GEAR), sub-unit sg13_lv_nmos w=1u l=1u on VBN
*   (~5 uA); cascode MCi with gate GLO = VLO - Vsg (replica MRL at VLO, same density):
*   MCi starves as a well reaches VLO, so no well is pumped below VLO.
* Up sources MUi = 2.2 x the mirror diode MPD, which carries side B of the common-mode pair.
* Common-mode loop (R4): NMOS pair, side A gates W1 and W2 (gates only), side B two gates
*   on VREST; tail TC = a copy of TDi (8 or 1 sub-units). I_up = 2.2 I_B = I_down when
*   (W1+W2)/2 = VREST; a common mode above VREST takes current from side B and weakens
*   both up sources.
* Coarse packet: 40 uA for the packet's width (target 0.33 ns, 13 fC, 2.75 mV on 4.8 pF);
*   fine: 1 sub-unit, 1/8 of it.
* CAL low, PD_A low (holding): no packet (P low, all well switches open); the fine-level
*   sources, the common-mode loop's fine tail and the guards keep running, U and Z sit on
*   Gi = Wi, so an open well switch sees Vds ~ the guard's offset. Current while holding
*   ~75 uA (guards 2 x 25, sources 2 x 5 through the tails, CM tail 5, replica 5).
* PD_A high: every current off (MU gates to VDD, tails' and guards' switches open, MO
*   gates to VDD); the wells are tied to VDD in papcal_wellhold.

.subckt papcal_pump VDD VSS DOUT DOUTB CLKL CAL GEAR PD_A VBN VREST W1 W2 VLO
* ---- enables: en = CAL & !PD_A, enc = en & GEAR
XI0P pdb PD_A VDD VDD sg13_lv_pmos w=1u l=0.13u
XI0N pdb PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XE1P nen CAL VDD VDD sg13_lv_pmos w=1u l=0.13u
XE2P nen pdb VDD VDD sg13_lv_pmos w=1u l=0.13u
XE1N nen CAL ne1 VSS sg13_lv_nmos w=1u l=0.13u
XE2N ne1 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XE3P en nen VDD VDD sg13_lv_pmos w=1u l=0.13u
XE3N en nen VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XG1P nenc en VDD VDD sg13_lv_pmos w=1u l=0.13u
XG2P nenc GEAR VDD VDD sg13_lv_pmos w=1u l=0.13u
XG1N nenc en ng1 VSS sg13_lv_nmos w=1u l=0.13u
XG2N ng1 GEAR VSS VSS sg13_lv_nmos w=1u l=0.13u
XG3P enc nenc VDD VDD sg13_lv_pmos w=1u l=0.13u
XG3N enc nenc VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ---- start delay: CLKL -> d1, 2 slow inverters (l=0.3u) and two fast: the well switch
* closes ~5 gates after d1 (P, Pb, P2, nA), after DOUT is valid (0.3 ff .. 0.6 ns ss);
* 4 slow inverters put the packet's end after the CLKL fall at ss
XD1P c1 CLKL VDD VDD sg13_lv_pmos w=0.5u l=0.3u
XD1N c1 CLKL VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XD2P c2 c1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u
XD2N c2 c1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XD7P d1n c2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD7N d1n c2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD8P d1 d1n VDD VDD sg13_lv_pmos w=1u l=0.13u
XD8N d1 d1n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ---- width timer: X precharged while d1 low, discharged by ITM (8 units, 80 uA) from d1
* rise; 4 units gave coarse steps of 4.4-4.8 mV, 7 gave 3.2-3.3 mV at tt/ss/ff
XXP X d1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XXN X d1 xs VSS sg13_lv_nmos w=1u l=0.13u
* keeper: parks xs at VDD while d1 is low, so X ramps from VDD at the rise of d1 instead
* of first sharing its charge with xs (which sat at VSS: ~40 % of the swing at once)
XXK xs d1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XITM xs VBN xe VSS sg13_lv_nmos w=2u l=1u m=8
XITE xe en VSS VSS sg13_lv_nmos w=4u l=0.13u
XCT X VSS cap_cmim w=2.3u l=2.3u
* detector: trip near VDD/2
XT1P xn X VDD VDD sg13_lv_pmos w=1u l=0.13u
XT1N xn X VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XT2P xb xn VDD VDD sg13_lv_pmos w=1u l=0.13u
XT2N xb xn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ---- P = en & d1 & xb
XP1P np en VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2P np d1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP3P np xb VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1N np en np1 VSS sg13_lv_nmos w=1.5u l=0.13u
XP2N np1 d1 np2 VSS sg13_lv_nmos w=1.5u l=0.13u
XP3N np2 xb VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP4P P np VDD VDD sg13_lv_pmos w=2u l=0.13u
XP4N P np VSS VSS sg13_lv_nmos w=1u l=0.13u
* ---- break before make at both edges
XQ1P Pb P VDD VDD sg13_lv_pmos w=1u l=0.13u
XQ1N Pb P VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQ2P P2 Pb VDD VDD sg13_lv_pmos w=2u l=0.13u
XQ2N P2 Pb VSS VSS sg13_lv_nmos w=1u l=0.13u
* early (dump-opening) signals eA = !(P & DOUT), eB = !(P & DOUTB)
XEA1P eA P VDD VDD sg13_lv_pmos w=1u l=0.13u
XEA2P eA DOUT VDD VDD sg13_lv_pmos w=1u l=0.13u
XEA1N eA P ea1 VSS sg13_lv_nmos w=1u l=0.13u
XEA2N ea1 DOUT VSS VSS sg13_lv_nmos w=1u l=0.13u
XEB1P eB P VDD VDD sg13_lv_pmos w=1u l=0.13u
XEB2P eB DOUTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XEB1N eB P eb1 VSS sg13_lv_nmos w=1u l=0.13u
XEB2N eb1 DOUTB VSS VSS sg13_lv_nmos w=1u l=0.13u
* well-switch gates nA = !(P2 & DOUT), nB = !(P2 & DOUTB) (low = closed)
XA1P nA P2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XA2P nA DOUT VDD VDD sg13_lv_pmos w=1u l=0.13u
XA1N nA P2 na1 VSS sg13_lv_nmos w=1u l=0.13u
XA2N na1 DOUT VSS VSS sg13_lv_nmos w=1u l=0.13u
XB1P nB P2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XB2P nB DOUTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XB1N nB P2 nb1 VSS sg13_lv_nmos w=1u l=0.13u
XB2N nb1 DOUTB VSS VSS sg13_lv_nmos w=1u l=0.13u
* dump-switch gates dA = !(eA & nA), dB = !(eB & nB) (high = open): break before make at
* both edges, the same for up and down: the dump opens on eA before the well switch
* closes on nA, and closes only after the well switch has opened
XDA1P dA eA VDD VDD sg13_lv_pmos w=2u l=0.13u
XDA2P dA nA VDD VDD sg13_lv_pmos w=2u l=0.13u
XDA1N dA eA da1 VSS sg13_lv_nmos w=2u l=0.13u
XDA2N da1 nA VSS VSS sg13_lv_nmos w=2u l=0.13u
XDB1P dB eB VDD VDD sg13_lv_pmos w=2u l=0.13u
XDB2P dB nB VDD VDD sg13_lv_pmos w=2u l=0.13u
XDB1N dB eB db1 VSS sg13_lv_nmos w=2u l=0.13u
XDB2N db1 nB VSS VSS sg13_lv_nmos w=2u l=0.13u
* complements for the kick dummies
XDAI dAb dA VDD VDD sg13_lv_pmos w=2u l=0.13u
XDAJ dAb dA VSS VSS sg13_lv_nmos w=1u l=0.13u
XDBI dBb dB VDD VDD sg13_lv_pmos w=2u l=0.13u
XDBJ dBb dB VSS VSS sg13_lv_nmos w=1u l=0.13u
* ---- guards G1, G2: two-stage followers of W1, W2 (gate input on the well)
* stage 1: 5T OTA, NMOS pair w=4u l=4u (sigma ~1.4 mV), PMOS mirror w=32u l=1u, tail one
*   sub-unit (~5 uA); the well drives the output-side gate (XGB), Gi the diode side.
*   XGA is 3.85u wide against XGB's 4u: trims the systematic offset (-3 mV, the pair's
*   and the mirror's unequal Vds) to within +-0.25 mV at tt/ss/ff (guard_op).
* stage 2: PMOS common source MOi (gate o_i) from VDD into Gi, sink 4 sub-units (20 uA)
*   on VBN; Miller cap CCi 0.5 pF from Gi to o_i. A plain 5T follower (output = the pair's
*   drain) had to unbalance its pair by the load current: 10-20 mV off its well.
XGA1 gr1 G1 gt1 VSS sg13_lv_nmos w=3.85u l=4u
XGB1 o1 W1 gt1 VSS sg13_lv_nmos w=4u l=4u
XGM1 gr1 gr1 VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XGD1 o1 gr1 VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XGT1 gt1 VBN gs1 VSS sg13_lv_nmos w=1u l=1u
XGS1 gs1 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMO1 G1 o1 VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16
XGK1 G1 VBN gk1 VSS sg13_lv_nmos w=1u l=1u m=4
XGL1 gk1 pdb VSS VSS sg13_lv_nmos w=2u l=0.13u
XCC1 G1 o1 cap_cmim w=18.3u l=18.3u
XGA2 gr2 G2 gt2 VSS sg13_lv_nmos w=3.85u l=4u
XGB2 o2 W2 gt2 VSS sg13_lv_nmos w=4u l=4u
XGM2 gr2 gr2 VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XGD2 o2 gr2 VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XGT2 gt2 VBN gs2 VSS sg13_lv_nmos w=1u l=1u
XGS2 gs2 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMO2 G2 o2 VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16
XGK2 G2 VBN gk2 VSS sg13_lv_nmos w=1u l=1u m=4
XGL2 gk2 pdb VSS VSS sg13_lv_nmos w=2u l=0.13u
XCC2 G2 o2 cap_cmim w=18.3u l=18.3u
* MO off in PD (o_i to VDD)
XGP1 o1 pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XGP2 o2 pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* guard decoupling, 1 pF each to VDD (as the wells): holds Gi against the dump
* switches' kicks
XCG1 G1 VDD cap_cmim w=26u l=26u
XCG2 G2 VDD cap_cmim w=26u l=26u
* ---- down tails TD1, TD2: 1 sub-unit (PD_A low) + 7 (enc), separate instances a well
XTDA1 td1 VBN tda1 VSS sg13_lv_nmos w=1u l=1u
XTDB1 td1 VBN tdb1 VSS sg13_lv_nmos w=1u l=1u m=7
XTSA1 tda1 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XTSB1 tdb1 enc VSS VSS sg13_lv_nmos w=4u l=0.13u
XTDA2 td2 VBN tda2 VSS sg13_lv_nmos w=1u l=1u
XTDB2 td2 VBN tdb2 VSS sg13_lv_nmos w=1u l=1u m=7
XTSA2 tda2 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XTSB2 tdb2 enc VSS VSS sg13_lv_nmos w=4u l=0.13u
* cascodes: w=4u (10 uA/um at 40 uA), well on the source Zi
XMC1 td1 GLO Z1 Z1 sg13_lv_pmos w=4u l=0.13u
XMC2 td2 GLO Z2 Z2 sg13_lv_pmos w=4u l=0.13u
* replica MRL on VLO at the same density: 5 uA (one sub-unit) in w=0.5u
XMRL GLO GLO VLO VLO sg13_lv_pmos w=0.5u l=0.13u
XMRS GLO VBN mrs VSS sg13_lv_nmos w=1u l=1u
XMRE mrs pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRP GLO pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* down steering: W1 -> Z1 on DOUT (nA), W2 -> Z2 on DOUTB (nB); between packets
* Gi -> Zi through two series switches (dA, dB): Zi leaves its guard at every packet
XZW1 Z1 nA W1 VDD sg13_lv_pmos w=4u l=0.13u
XZG1 Z1 dA zg1 VDD sg13_lv_pmos w=6u l=0.13u
XZH1 zg1 dB G1 VDD sg13_lv_pmos w=6u l=0.13u
XZW2 Z2 nB W2 VDD sg13_lv_pmos w=4u l=0.13u
XZG2 Z2 dA zg2 VDD sg13_lv_pmos w=6u l=0.13u
XZH2 zg2 dB G2 VDD sg13_lv_pmos w=6u l=0.13u
* ---- common-mode loop: NMOS pair, tail TC = copy of TDi
* pair devices w=2u l=1u; side A drains into a dummy diode MPA (same Vds both sides)
XCA1 vpa W1 tc VSS sg13_lv_nmos w=2u l=1u
XCA2 vpa W2 tc VSS sg13_lv_nmos w=2u l=1u
XCB1 vpu VREST tc VSS sg13_lv_nmos w=2u l=1u
XCB2 vpu VREST tc VSS sg13_lv_nmos w=2u l=1u
XMPA vpa vpa VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XTC1 tc VBN tcs1 VSS sg13_lv_nmos w=1u l=1u
XTC7 tc VBN tcs7 VSS sg13_lv_nmos w=1u l=1u m=7
XCS1 tcs1 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u
XCS7 tcs7 enc VSS VSS sg13_lv_nmos w=4u l=0.13u
* ---- up sources: MPD (diode) : MU1 : MU2 = 1 : 2 : 2 (separate instances)
XMPD rpd vpu VDD VDD sg13_lv_pmos w=29u l=0.5u ng=8
* RPD (rppd, ~10 kohm) from the diode's drain to its gate: at the coarse 20 uA the
* diode's drain sits ~0.2 V above its gate, so MPD works at Vsd ~0.2 V like MU1/MU2
* (drain on a well at VDD - 0.2 V). MPD w=29u against MU's 2 x 32u: ratio 2.2, set so
* the idle up and down currents match at tt (39.7 / 40.9 uA, pump_op); 2.0 gave 35/40
XRPD rpd vpu VSS rppd w=0.5u l=19.2u
XMU1 U1 vpu VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=2
XMU2 U2 vpu VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=2
XMUP vpu pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* up steering: U1 -> W1 on DOUTB (nB), U2 -> W2 on DOUT (nA); between packets
* Ui -> Gi through two series switches (dA, dB)
XUW1 W1 nB U1 VDD sg13_lv_pmos w=4u l=0.13u
XUG1 ug1 dA U1 VDD sg13_lv_pmos w=6u l=0.13u
XUH1 G1 dB ug1 VDD sg13_lv_pmos w=6u l=0.13u
XUW2 W2 nA U2 VDD sg13_lv_pmos w=4u l=0.13u
XUG2 ug2 dA U2 VDD sg13_lv_pmos w=6u l=0.13u
XUH2 G2 dB ug2 VDD sg13_lv_pmos w=6u l=0.13u
* kick dummies on the switched nodes: PMOS w=1.5u (w=3u over-corrected), source and
* drain on the node, gate on the dump gate's complement: when a dump switch opens, the node floats for a gate
* delay and took its gate kick (~25 mV on U, more than a fine packet) into the well
XKU1A U1 dAb U1 VDD sg13_lv_pmos w=1.5u l=0.13u
XKU1B U1 dBb U1 VDD sg13_lv_pmos w=1.5u l=0.13u
XKZ1A Z1 dAb Z1 VDD sg13_lv_pmos w=1.5u l=0.13u
XKZ1B Z1 dBb Z1 VDD sg13_lv_pmos w=1.5u l=0.13u
XKU2A U2 dAb U2 VDD sg13_lv_pmos w=1.5u l=0.13u
XKU2B U2 dBb U2 VDD sg13_lv_pmos w=1.5u l=0.13u
XKZ2A Z2 dAb Z2 VDD sg13_lv_pmos w=1.5u l=0.13u
XKZ2B Z2 dBb Z2 VDD sg13_lv_pmos w=1.5u l=0.13u
* cross links: the two paths not fired feed each other during the packet (U1 -> Z2 on
* DOUT, U2 -> Z1 on DOUTB), so no guard carries a packet's current (a guard that took
* the idle source's 40 uA moved 20-60 mV off its well)
XX1 Z2 nA U1 VDD sg13_lv_pmos w=4u l=0.13u
XX2 Z1 nB U2 VDD sg13_lv_pmos w=4u l=0.13u
.ends papcal_pump
