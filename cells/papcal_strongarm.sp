* ----------------------------------------------------------------------------------------------
* papcal_strongarm: clock gate and double-tail latch
* ----------------------------------------------------------------------------------------------
.subckt papcal_strongarm VDD VSS INA INB CLK CLKEN CLKL SP SN

* clock gate, stage 1: CLKB = not(CLK and CLKEN)
XHA_P CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XHB_P CLKB CLKEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XHA_N CLKB CLK HM VSS sg13_lv_nmos w=3u l=0.13u ng=3      ; fast fall: starts stage 1
XHB_N HM CLKEN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3

* clock gate, stage 2 and pin: CLKL = CLK and CLKEN
* A NAND of its own, so that stage 1's load does not slow CLKL.
XGA_P CLKBL CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XGB_P CLKBL CLKEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XGA_N CLKBL CLK GM VSS sg13_lv_nmos w=3u l=0.13u ng=3
XGB_N GM CLKEN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XGL_P CLKL CLKBL VDD VDD sg13_lv_pmos w=3u l=0.13u ng=3   ; rise into 5 fF of pump and the tail
XGL_N CLKL CLKBL VSS VSS sg13_lv_nmos w=1u l=0.13u

* stage 1: PMOS pair integrating onto DA, DB
XT1 T CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* The drawn size: 8u/0.2u (2.5 mV a pair) is not drawn yet (doc/notes/strongarm-double-tail-offset.md).
* At 0.13u the kit's 2 nm sigma of L gives 6.5 mV a pair at ff, inside the 8 mV budget.
XM1 DA INA T VDD sg13_lv_pmos w=6u l=0.13u ng=2
XM2 DB INB T VDD sg13_lv_pmos w=6u l=0.13u ng=2
XRA DA CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRB DB CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* stage 2: cross-coupled inverters on their own clocked tail
* MIA, MIB hold OA, OB high until DA, DB rise; their current keeps the NMOS pair strong
* near balance at ss, where a bare inverter pair has ~1 uA.
XIA OA DA VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2
XIB OB DB VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2
XPA OA OB VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XPB OB OA VDD VDD sg13_lv_pmos w=0.7u l=0.13u
* L = 0.3u: the pair works while DA, DB are still low, so its offset reaches the input at
* half weight; W*L 0.6 um^2, 7.1 mV a pair.
XNA OA OB S VSS sg13_lv_nmos w=2u l=0.3u ng=2
XNB OB OA S VSS sg13_lv_nmos w=2u l=0.3u ng=2
XT2 S CLKL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* outputs: SP = not OA, SN = not OB
* Threshold near VDD/2 or below: near balance OA, OB hang at ~0.6 V, and a high threshold
* would lift both outputs.
XOA_P SP OA VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XOA_N SP OA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XOB_P SN OB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XOB_N SN OB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends papcal_strongarm
