* ----------------------------------------------------------------------------------------------
* papcal_wellhold: hold capacitors, VLO clamp, PRESET driver
* ----------------------------------------------------------------------------------------------

* ---- guard follower: OUT = IN, runs while ON is high (hold only)
* Two stages: the output PMOS reaches VDD with stage 1 still balanced.
* Sizes as papcal_pump_guard.
.subckt papcal_wellhold_guard VDD VSS IN OUT ON VB
XIO onb ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIN onb ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pair w=0.5u l=16u: 8 um^2 as before (sigma ~1.8 mV), Vgs ~0.36 V in weak inversion, so
* with IN at VDD the tail sits low enough for o1 to turn XGO on (w=4u l=2u: 49 mV short)
XGA o1m OUT t VSS sg13_lv_nmos w=0.5u l=16u
XGB o1 IN t VSS sg13_lv_nmos w=0.5u l=16u
* mirror w=8u l=2u: Vsg ~0.19 V, XGB keeps ~4 UT of Vds at IN = VDD
XGM o1m o1m VDD VDD sg13_lv_pmos w=8u l=2u
XGD o1 o1m VDD VDD sg13_lv_pmos w=8u l=2u
* tail ~1/80 of a VBN unit
XGT t VB VSS VSS sg13_lv_nmos w=0.5u l=20u
* 54 fF on t: the tail's channel charge, forming as VB rose, took t to 2.3 V at ff when t held
* only its junctions (doc/notes/guard-tail-node.md)
XCT t VSS cap_cmim w=6u l=6u
* off: XGO's source cut, OUT holds its last value. Pulling o1 to VDD instead kicked OUT, through
* XCC, 0.3 V over VDD at ss (doc/notes/guard-tail-node.md)
XGE sgo onb VDD VDD sg13_lv_pmos w=2u l=0.13u
XGO OUT o1 sgo VDD sg13_lv_pmos w=32u l=2u ng=4
* sink ~1/130 of a unit (~0.1 uA at ff): at IN = VDD XGO sources it in triode, and the
* output falls short by about its current times XGO's on-resistance (1/40: 12 mV)
XGK OUT VB VSS VSS sg13_lv_nmos w=0.3u l=20u
* Miller ~0.7 pF: o1 carries XGO's 0.2 pF and OUT ~0.1 pF, so stage 2's pole sits at a few
* MHz on the small sink; unity gain ~0.3 MHz (54 fF: 6-10 deg, row stability)
XCC OUT o1 cap_cmim w=22u l=22u
.ends papcal_wellhold_guard

.subckt papcal_wellhold VDD VSS W1 W2 VLO VREST VLOR PRESET PD_A CAL
* local complements
XIP2 prb PRESET VDD VDD sg13_lv_pmos w=4u l=0.13u
XIN2 prb PRESET VSS VSS sg13_lv_nmos w=2u l=0.13u
* wake latch: pnd set by PD_A, cleared by PRESET; ratioed, no stacked nodes to kick
XLA1 pnd pndb VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XLA2 pnd pndb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLB1 pndb pnd VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XLB2 pndb pnd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLS pndb PD_A VSS VSS sg13_lv_nmos w=1u l=0.13u
XLR pnd PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* gon: hold (pnd, PRESET and CAL low). Not in CAL: a guard slewing after the moving wells
* kicked both wells 1.5 mV in 100 ns of stopped clock (row calerr).
XGN1 gn1 pnd VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XGN2 gn2 PRESET gn1 VDD sg13_lv_pmos w=1.5u l=0.13u
XGN7 gon CAL gn2 VDD sg13_lv_pmos w=1.5u l=0.13u
XGN3 gon pnd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGN4 gon PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGN8 gon CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGN5 gonb gon VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XGN6 gonb gon VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- hold capacitors: 4.5 pF a well to VDD (3003 um^2), so a supply step moves the wells
* with VDD and the loads' Vsb stays put
XC1 W1 VDD cap_cmim w=54.8u l=54.8u
XC2 W2 VDD cap_cmim w=54.8u l=54.8u

* ---- PD ties: one device each, w=0.3u l=8u (~2.5 us into 4.5 pF; only PD needs them)
* Not two in series: leaving PD, the channel charge lifted their shared node 0.7 V over VDD,
* and it then leaked into the well for microseconds (nA at ff).
XPT1 W1 pndb VDD VDD sg13_lv_pmos w=0.3u l=8u
XPT2 W2 pndb VDD VDD sg13_lv_pmos w=0.3u l=8u

* ---- VLO clamp: PMOS follower, 4 units (w=5u l=0.2u, well on source), gate on
* VLOR = A - Vsg(MR); RVL feeds it 0.4 V / 20k = 20 uA = 4 x 5 uA, so VLO = A = VDD - 0.4 V
XMF VLO VLOR dvl VLO sg13_lv_pmos w=5u l=0.2u m=4
* NMOS diode under the follower: its Vds near the replica's, so DIBL matches
XDF dvl dvl dvs VSS sg13_lv_nmos w=4u l=0.13u
* sink off until the first PRESET (pndb): VLOR rests at VSS in PD, and a clamp sinking from
* PD_A's fall started fully on (VLOR kicked to -0.6 V, mA from VLO, R15)
XSWF dvs pndb VSS VSS sg13_lv_nmos w=2u l=0.13u
XSWV fvl PD_A VDD VDD sg13_lv_pmos w=2u l=0.13u
XRVL fvl VLO VSS rppd w=0.5u l=39.2u
* 2 pF: holds VLO against the floor comparators' kicks
XCVL VLO VDD cap_cmim w=36.5u l=36.5u
XPTV VLO pndb VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- PRESET driver (R1): PMOS follower, 40 units (200 uA), gate on VLOR, source S at A;
* RDEG (2 RU) from WP to S and RW (2 RU) from VDD to WP carry 200 uA, 0.2 V each, so
* WP = A + 0.2 V = VREST (RU: the ladder unit of papcal_bias). Biased only during PRESET.
* feed switch: 8 x the ladder top switch at 8 x its current (~1 mV)
XSWW nw prb VDD VDD sg13_lv_pmos w=80u l=0.13u ng=8
XRW1 nw nw1 VSS rppd w=2u l=3.6u
XRW2 nw1 WP VSS rppd w=2u l=3.6u
XRD1 WP s1 VSS rppd w=2u l=3.6u
XRD2 s1 S VSS rppd w=2u l=3.6u
XMFP S VLOR dp S sg13_lv_pmos w=5u l=0.2u m=40
XDP dp dp dps VSS sg13_lv_nmos w=40u l=0.13u ng=4
XSWP dps PRESET VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
* WP held at VREST while PRESET is low (VLO sits at VDD until then): S starts 0.2 V over A
XSWH WP PRESET VREST VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- join switches, two in series a well: W -[SJa]- M -[SJb]- WP
* A well at VDD puts SJa at Vsg = 0 whatever its gate (at most VDD): only Vds = 0 stops
* it. In hold M sits on a guard follower of the well, so SJa sees the guard's offset only;
* SJb's leak goes to the guard. SJa l=0.3u: at Vsg = 0 ~0.5 nA a um, ~65 pA a mV of offset.
XSJ1A W1 prb M1 VDD sg13_lv_pmos w=4u l=0.3u
XSJ1B M1 prb WP VDD sg13_lv_pmos w=8u l=0.13u
XSJ2A W2 prb M2 VDD sg13_lv_pmos w=4u l=0.3u
XSJ2B M2 prb WP VDD sg13_lv_pmos w=8u l=0.13u

* ---- guards (hold only, ~1.5 uA in all)
* bias: a 1 um replica of the follower unit (source VLO, gate VLOR: 1 uA) into an NMOS
* diode at the VBN unit's density (w=0.2u l=1u at 1 uA), so the guards match the pump's
XGRS gr gonb VLO VLO sg13_lv_pmos w=1u l=0.13u
XGR0 gb VLOR gr gr sg13_lv_pmos w=1u l=0.2u
XGR1 gb gb VSS VSS sg13_lv_nmos w=0.2u l=1u
XGH gb gonb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGU1 VDD VSS W1 g1 gon gb papcal_wellhold_guard
XGU2 VDD VSS W2 g2 gon gb papcal_wellhold_guard
XGS1 M1 PRESET g1 VDD sg13_lv_pmos w=0.5u l=0.13u
XGS2 M2 PRESET g2 VDD sg13_lv_pmos w=0.5u l=0.13u
.ends papcal_wellhold
