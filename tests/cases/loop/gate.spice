* loop case: the pump guard's XGA gate on IN (written for tests/tcl/loop.test)
.subckt papcal_pump_guard VDD VSS IN OUT ON VB
XGA o1m IN t VSS sg13_lv_nmos w=4u l=2u
XGB o1 OUT t VSS sg13_lv_nmos w=4u l=2u
.ends papcal_pump_guard
.subckt papcal_wellhold_guard VDD VSS IN OUT ON VB
XGA o1m OUT t VSS sg13_lv_nmos w=4u l=2u
.ends papcal_wellhold_guard
