* papcal_strongarm: PMOS-input StrongARM latch on the gated clock CLKL.
*
* Its inputs sit at the preamp's output common mode, 0.43 V (ss, 1.08 V) to 0.85 V (ff, 1.32 V):
* a PMOS pair keeps Vsg >= 0.45 V at ss, where an NMOS pair and its tail would not fit.
* CLKL low: reset, both outputs and both inner nodes pulled to VSS. CLKL high: evaluate; the side
* whose input is lower draws more current, its output rises and wins.
* INA (= preamp OUTN) lower -> SP wins: SP high means INP > INN at the slicer's input.
.subckt papcal_strongarm VDD VSS INA INB CLKL SP SN

* CLKL complement: the tail and the reset switches both want an active-low clock.
XIK_P CLKB CLKL VDD VDD sg13_lv_pmos w=4u l=0.13u     ; drives tail (4u) and four reset switches
XIK_N CLKB CLKL VSS VSS sg13_lv_nmos w=2u l=0.13u

* Tail: on while CLKL is high. 8u keeps its drop small against the pair's peak current.
XMT T CLKB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2

* Input pair: its Vsg is only 0.48 (ff) to 0.64 V (ss), so it is wide and short for current.
* W*L = 0.9 um^2 a device: sigma(dVth) of the pair 3.1/sqrt(0.9) = 3.3 mV, about 1.6 mV at the
* slicer's input after the preamp's gain (plan: <= 8 mV before it).
XM1 XA INA T VDD sg13_lv_pmos w=6u l=0.15u ng=4
XM2 XB INB T VDD sg13_lv_pmos w=6u l=0.15u ng=4

* Cross-coupled PMOS (sources on the pair's drains: XA feeds SP) and NMOS (to VSS): regeneration.
XM3 SP SN XA VDD sg13_lv_pmos w=2u l=0.13u
XM4 SN SP XB VDD sg13_lv_pmos w=2u l=0.13u
XM5 SP SN VSS VSS sg13_lv_nmos w=1u l=0.13u
XM6 SN SP VSS VSS sg13_lv_nmos w=1u l=0.13u

* Reset: outputs and inner nodes to VSS while CLKL is low (inner nodes too, so that no memory of
* the last decision is left in XA/XB: hysteresis would add to the offset).
XR1 SP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR2 SN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR3 XA CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR4 XB CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Kickback neutralisation: when CLKL rises, T and XA/XB jump up and pull the preamp outputs
* (1/gm_p ~ 11 kohm) up through the pair's Cgs and Cgd, starving the pair of Vsg. CLKB falls at the
* same instant: 6 fF from each input to CLKB cancels most of that common-mode kick.
XCNA INA CLKB cap_cmim w=2u l=2u
XCNB INB CLKB cap_cmim w=2u l=2u
.ends papcal_strongarm
