* ----------------------------------------------------------------------------------------------
* papcal_bias: VBN, the VREST ladder and the clamp reference
* ----------------------------------------------------------------------------------------------
* Unit mirror: sg13_lv_nmos w=2u l=1u at 10 uA.
* Ladder unit RU: rppd w=2u l=3.6u, 500 ohm. 16 RU x 25 uA = 0.2 V, so VREST = VDD - 0.2 V and
* A = VDD - 0.4 V. With a fixed IBIAS, VREST moves with rppd's sheet, +-9 % over the corners.
* VLOR = A - Vsg(MR); MR is the follower unit of papcal_wellhold (w=5u l=0.2u, well on source).
* Power-down: every node has a DC path (IBIAS pin, VBN, VC, A, VLOR to VSS), none carries current.
* VLOR rests at VSS: the wellhold holds its followers' sinks off until PRESET.

.subckt papcal_bias_ru 1 2 VSS
XRP 1 2 VSS rppd w=2u l=3.6u
.ends papcal_bias_ru

.subckt papcal_bias VDD VSS IBIAS PD_A VBN VREST VLOR
* local complement of PD_A; the load keeps PD_A's edge from kicking pdb under VSS
XIP pdb PD_A VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN pdb PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCPD VSS pdb VSS VSS sg13_lv_nmos w=2u l=2u
* IBIAS gate switch: joins the pin to the unit's gate, carries no DC current; open in PD
XSWI IBIAS pdb VBN VSS sg13_lv_nmos w=1u l=0.13u
* PD ties: pin, VC, VBN
XPDI IBIAS PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPDC VC PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPDN VBN PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* unit diode alone at the pin: VDD - V(IBIAS) >= 0.58 V at ss (R21)
XMD0 IBIAS VBN VSS VSS sg13_lv_nmos w=2u l=1u
* cascode bias VC = VBN + Vgs(MK), about 0.8 uA: a twelfth-unit sink, a PMOS mirror and a
* diode stack at the unit's and the cascode's current density
XNC pc VBN VSS VSS sg13_lv_nmos w=0.5u l=3u
XPC0 pc pc VDD VDD sg13_lv_pmos w=0.5u l=1u
XPC1 VC pc VDD VDD sg13_lv_pmos w=0.5u l=1u
XMC1 VC VC vc1 VSS sg13_lv_nmos w=0.35u l=0.2u
XMD1 vc1 vc1 VSS VSS sg13_lv_nmos w=0.5u l=3u
* VBN start-up boost: after PD_A falls, MBS charges VBN's gate load until the sense unit XS1
* carries more than the weak pull-up XS2 (VBN about 80 mV under its final value).
XS1 k VBN VSS VSS sg13_lv_nmos w=2u l=1u
XS2 k VSS VDD VDD sg13_lv_pmos w=0.3u l=8u          ; weak pull-up: the only current the boost adds
XS3P kb k VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XS3N kb k VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMBS bs kb VDD VDD sg13_lv_pmos w=1u l=0.5u
XMBE VBN PD_A bs VDD sg13_lv_pmos w=1u l=0.13u
* kr: k buffered, low once VBN is up (k stays at VDD in PD)
XS4P kr kb VDD VDD sg13_lv_pmos w=1u l=0.13u
XS4N kr kb VSS VSS sg13_lv_nmos w=0.3u l=1u
* top switch: cuts the ladder in PD (about 40 ohm on, 0.25 % of the upper half); on only
* once VBN is up, so A and VLOR rise under the sinks' full current and never overshoot
XSWT top kr VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
* ladder, upper half: 16 RU, VDD -> VREST
XU01 top a01 VSS papcal_bias_ru
XU02 a01 a02 VSS papcal_bias_ru
XU03 a02 a03 VSS papcal_bias_ru
XU04 a03 a04 VSS papcal_bias_ru
XU05 a04 a05 VSS papcal_bias_ru
XU06 a05 a06 VSS papcal_bias_ru
XU07 a06 a07 VSS papcal_bias_ru
XU08 a07 a08 VSS papcal_bias_ru
XU09 a08 a09 VSS papcal_bias_ru
XU10 a09 a10 VSS papcal_bias_ru
XU11 a10 a11 VSS papcal_bias_ru
XU12 a11 a12 VSS papcal_bias_ru
XU13 a12 a13 VSS papcal_bias_ru
XU14 a13 a14 VSS papcal_bias_ru
XU15 a14 a15 VSS papcal_bias_ru
XU16 a15 VREST VSS papcal_bias_ru
* lower half: 16 RU, VREST -> A (VDD - 0.4 V)
XL01 VREST b01 VSS papcal_bias_ru
XL02 b01 b02 VSS papcal_bias_ru
XL03 b02 b03 VSS papcal_bias_ru
XL04 b03 b04 VSS papcal_bias_ru
XL05 b04 b05 VSS papcal_bias_ru
XL06 b05 b06 VSS papcal_bias_ru
XL07 b06 b07 VSS papcal_bias_ru
XL08 b07 b08 VSS papcal_bias_ru
XL09 b08 b09 VSS papcal_bias_ru
XL10 b09 b10 VSS papcal_bias_ru
XL11 b10 b11 VSS papcal_bias_ru
XL12 b11 b12 VSS papcal_bias_ru
XL13 b12 b13 VSS papcal_bias_ru
XL14 b13 b14 VSS papcal_bias_ru
XL15 b14 b15 VSS papcal_bias_ru
XL16 b15 A VSS papcal_bias_ru
* ladder sink: two unit sinks (separate instances) under their cascodes, 20 uA; cascodes 4u/0.2u,
* so VC's 0.8 uA branch has little gate to charge after PD_A falls
XMK1 A VC y VSS sg13_lv_nmos w=4u l=0.2u
XMK2 A VC y VSS sg13_lv_nmos w=4u l=0.2u
XMS1 y VBN VSS VSS sg13_lv_nmos w=2u l=1u
XMS2 y VBN VSS VSS sg13_lv_nmos w=2u l=1u
* replica follower unit MR, 5 uA; its sink MSR (half a unit) need not be exact
XMR A VLOR VLOR A sg13_lv_pmos w=5u l=0.2u
XMSR VLOR VBN VSS VSS sg13_lv_nmos w=1u l=1u
* PD ties: VLOR and the ladder's foot to VSS
XPDL VLOR PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPDA A PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 0.15 pF to VDD: damps the kick of the PRESET follower's 40 units of gate on VLOR
XCLR VLOR VDD cap_cmim w=10u l=10u
.ends papcal_bias
