* loop case: both guards, XGA of one on two lines (written for tests/tcl/loop.test)
.subckt papcal_pump_guard VDD VSS IN OUT ON VB
* XGA: the pair's feedback side
XGA o1m OUT t VSS sg13_lv_nmos w=4u l=2u
XGB o1 IN t VSS sg13_lv_nmos w=4u l=2u
XGO OUT o1 VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XCC OUT o1 cap_cmim w=6u l=6u
.ends papcal_pump_guard
.subckt papcal_wellhold_guard VDD VSS IN Out ON VB
XGA o1m Out t VSS
+ sg13_lv_nmos w=4u l=2u
XGB o1 IN t VSS sg13_lv_nmos w=4u l=2u
XGO Out o1 VDD VDD sg13_lv_pmos w=12u l=2u ng=2
.ends papcal_wellhold_guard
.subckt papcal_other VDD VSS IN OUT
XGA o1m OUT t VSS sg13_lv_nmos w=4u l=2u
.ends papcal_other
.subckt papcal_pump VDD VSS W1 W2
XGU1 VDD VSS W1 g1 gon vbt papcal_pump_guard
XGU2 VDD VSS W2 g2 gon vbt papcal_pump_guard
.ends papcal_pump
