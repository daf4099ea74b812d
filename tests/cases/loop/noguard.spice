* loop case: the wellhold guard missing (written for tests/tcl/loop.test)
.subckt papcal_pump_guard VDD VSS IN OUT ON VB
XGA o1m OUT t VSS sg13_lv_nmos w=4u l=2u
XGB o1 IN t VSS sg13_lv_nmos w=4u l=2u
.ends papcal_pump_guard
.subckt papcal_wellhold VDD VSS W1 W2
XGU1 VDD VSS W1 g1 gon gb papcal_pump_guard
.ends papcal_wellhold
