* ----------------------------------------------------------------------------------------------
* papcal_preamp: input switches, NMOS pair, loads in own wells
* ----------------------------------------------------------------------------------------------
* Raising W1 raises |Vth| of MP1: OUTN falls and the slicer leans to DOUT = 1.
.subckt papcal_preamp VDD VSS INP INN CAL VBN OUTP OUTN W1 W2

* CAL complement for the transmission gates
XIC_P CALB CAL VDD VDD sg13_lv_pmos w=1u l=0.13u    ; minimum-length inverter, drives 4 switch gates
XIC_N CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Series switches pin -> gate, closed outside CAL (R2). At 0.75 V the NMOS half is weak at ss
* (Vgs 0.33 V), so the PMOS half carries it: 4u gives ~1 kohm, 50 ps with the pair's gate.
XSP_N GP CALB INP VSS sg13_lv_nmos w=2u l=0.13u
XSP_P GP CAL INP VDD sg13_lv_pmos w=4u l=0.13u
XSN_N GN CALB INN VSS sg13_lv_nmos w=2u l=0.13u
XSN_P GN CAL INN VDD sg13_lv_pmos w=4u l=0.13u

* CAL join (R2): both gates tied to CMX, the pins' common mode through two matched 20 kohm rppd,
* switched in only during CAL so that the pins see no extra load in data mode.
* rppd 260 ohm/sq: w=0.5u l=38u is 20 kohm; its 10 pA-level gate load leaves no error.
XRP INP RPX VSS rppd w=0.5u l=38u b=0
XRN INN RNX VSS rppd w=0.5u l=38u b=0
XCP_N RPX CAL CMX VSS sg13_lv_nmos w=0.5u l=0.13u   ; small: it carries no DC current
XCP_P RPX CALB CMX VDD sg13_lv_pmos w=1u l=0.13u
XCN_N RNX CAL CMX VSS sg13_lv_nmos w=0.5u l=0.13u
XCN_P RNX CALB CMX VDD sg13_lv_pmos w=1u l=0.13u
XJP_N GP CAL CMX VSS sg13_lv_nmos w=1u l=0.13u     ; gate -> CMX, one matched switch a side
XJP_P GP CALB CMX VDD sg13_lv_pmos w=2u l=0.13u
XJN_N GN CAL CMX VSS sg13_lv_nmos w=1u l=0.13u
XJN_P GN CALB CMX VDD sg13_lv_pmos w=2u l=0.13u

* Input pair: W*L = 5 um^2 a device, so the pair's sigma(dVth) = 5.5 mV*um/sqrt(5) = 2.5 mV (R8).
* 10 uA a side puts it near weak inversion (gm/Id ~ 21/V): gm_n ~ 0.21 mS.
XM1 OUTN GP TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=4
XM2 OUTP GN TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=4

* Tail: two units of the bias diode (w=2u l=1u, 10 uA), one device of two fingers: 20 uA.
XMT TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* Diode loads, each in its own n-well (W1, W2). gm_p ~ 0.085 mS gives gm_n/gm_p ~ 2.5 and a
* real gain of 2.0-2.3; output common mode about 0.43 (ss) to 0.82 V (ff).
* Width is held to 1 um by the hold budget: the forward-biased junction at the low clamp leaks about
* 0.5 nA per um of width at ff (gate-edge component), R7. Two fingers put the inner shared diffusion
* on the d terminal, wired to VDD: the forward-biased side is the smaller one.
* L = 0.25u: sigma(dVth) of the pair 3.1 mV*um/sqrt(0.25) = 6.2 mV, about 2.8 mV at the input;
* longer L lowers the common mode at ss below the pair's saturation.
XMP1 VDD OUTN OUTN W1 sg13_lv_pmos w=1u l=0.25u ng=2
XMP2 VDD OUTP OUTP W2 sg13_lv_pmos w=1u l=0.25u ng=2
.ends papcal_preamp

