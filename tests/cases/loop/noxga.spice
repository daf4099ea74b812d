* loop case: the wellhold guard without XGA (written for tests/tcl/loop.test)
.subckt papcal_pump_guard VDD VSS IN OUT ON VB
XGA o1m OUT t VSS sg13_lv_nmos w=4u l=2u
XGB o1 IN t VSS sg13_lv_nmos w=4u l=2u
.ends papcal_pump_guard
.subckt papcal_wellhold_guard VDD VSS IN OUT ON VB
XGB o1 IN t VSS sg13_lv_nmos w=4u l=2u
XGO OUT o1 VDD VDD sg13_lv_pmos w=12u l=2u ng=2
.ends papcal_wellhold_guard
.subckt papcal_other VDD VSS IN OUT
XGA o1m OUT t VSS sg13_lv_nmos w=4u l=2u
.ends papcal_other
