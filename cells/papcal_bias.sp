* papcal_bias: bias of the papcal slicer (IHP SG13G2, sg13_lv MOS)
*
* IBIAS (10 uA into the pin) -> cascode diode MC0 -> unit diode MD0 = VBN.
*   Unit diode for every VBN mirror: sg13_lv_nmos w=2u l=1u, 10 uA a unit
*   (preamp tail, pump tail and the ladder sink copy this size).
*   VC = VBN + Vgs(MC0) biases the ladder sink's cascode, so the ladder's two unit
*   sinks see Vds = VBN like MD0 (a bare unit at Vds = VDD-0.4 gave +7..+16 %).
* Ladder, 25 uA: VDD -[16 RU]- VREST -[16 RU]- A -[cascode]- 2 unit sinks (20 uA)
*                                                A -[MR]- VLOR -[MSR, ~5 uA]- VSS
*   RU = 500 ohm, so 16 RU x 25 uA = 0.2 V: VREST = VDD - 0.2 V, A = VDD - 0.4 V.
*   The 5 uA in MR is the only inexact part of the 25 uA (MSR works at Vds = VLOR,
*   0.2..0.55 V): +-10 % of it moves VREST by +-2 %, +-4 mV.
* VLOR = A - Vsg(MR): MR is the follower unit, sg13_lv_pmos w=5u l=0.2u with its
*   n-well on its source, at 5 uA (1 uA/um). A PMOS follower of N such units at
*   N x 5 uA, well on source, sits with its source at A = VDD - 0.4 V. papcal_wellhold
*   uses it twice: the VLO clamp (4 units, 20 uA) and the PRESET follower
*   (40 units, 200 uA, with 2 RU of source degeneration and 2 RU to VDD, so its
*   output sits at A + 0.2 V = VREST).
* RU, one ladder unit: rppd w=2u l=3.6u, 500 ohm (+170 ppm/K). VREST - VDD is
*   IBIAS x R: exact when the lane's IBIAS is a bandgap voltage over rppd; with a
*   fixed IBIAS it moves with rppd's sheet, +-9 % over the corners (+-18 mV).
*   (A rsil+rppd mix meets +-7 mV at tt/ss/ff only through the kit's pairing of
*   process and temperature, and is 29 mV off at tt 85 C: not used.)
* PD_A high: IBIAS cut off, VBN grounded, so every mirror of VBN is off; the ladder is
*   cut at the top; VLOR tied to VSS (the followers' drains are switched off in
*   papcal_wellhold); no DC path remains.
* Current: IBIAS 10 + ladder 25 = 35 uA.

.subckt papcal_bias_ru 1 2 VSS
* one ladder unit, 500 ohm (see papcal_bias)
XRP 1 2 VSS rppd w=2u l=3.6u
.ends papcal_bias_ru

.subckt papcal_bias VDD VSS IBIAS PD_A VBN VREST VLOR
* local complement of PD_A
XIP pdb PD_A VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN pdb PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* IBIAS pass switch (PMOS: the pin sits near VC, 0.8-0.9 V), open in PD
XSWI IBIAS PD_A VC VDD sg13_lv_pmos w=2u l=0.13u
* cascode diode (same size as the ladder cascode per 10 uA) and the unit diode
XMC0 VC VC VBN VSS sg13_lv_nmos w=10u l=0.5u
XMD0 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u
* VBN grounded in PD
XPDN VBN PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* top switch: cuts the ladder in PD (about 40 ohm on, 0.25 % of the upper half)
XSWT top PD_A VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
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
* ladder sink: two unit sinks (separate instances) under one cascode, 20 uA
XMK1 A VC y VSS sg13_lv_nmos w=10u l=0.5u
XMK2 A VC y VSS sg13_lv_nmos w=10u l=0.5u
XMS1 y VBN VSS VSS sg13_lv_nmos w=2u l=1u
XMS2 y VBN VSS VSS sg13_lv_nmos w=2u l=1u
* replica follower unit MR, 5 uA; its sink MSR (half a unit) need not be exact
XMR A VLOR VLOR A sg13_lv_pmos w=5u l=0.2u
XMSR VLOR VBN VSS VSS sg13_lv_nmos w=1u l=1u
* PD tie: VLOR to VSS
XPDL VLOR PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends papcal_bias
