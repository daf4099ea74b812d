* pair case: no papcal_core, XM1 as 4 fingers X3 X7 X9 X12 (written for tests/tcl/pair.test)
.subckt papcal_other VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL
X1 xpre_gp xpre_calb INP VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X2 xpre_cmx CAL xpre_gp VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 outn xpre_gp xpre_tail VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X4 outp xpre_gn xpre_tail VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X7 xpre_tail xpre_gp outn VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u
+ w=2.5u l=0.5u pre_layout=0
X9 outn xpre_gp xpre_tail VSS sg13_lv_nmos w=2.5u l=0.5u
X12 xpre_tail xpre_gp outn VSS sg13_lv_nmos w=2.5u l=0.5u
X13 xpre_gp xpre_gp xpre_gp VDD sg13_lv_pmos w=1u l=0.13u
.ends papcal_other
