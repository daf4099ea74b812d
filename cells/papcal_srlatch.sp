* papcal_srlatch: SR latch after the StrongARM, with output buffers for 10 fF.
*
* SP, SN reset low and one of them rises in evaluation. Each drives one NMOS that pulls its side of
* a weak cross-coupled inverter pair low: SP high -> QB low -> DOUT high (two stages from SP);
* SN high -> Q low -> QB high -> DOUT low (three). Their common mode rises only to about one NMOS
* threshold before they split, where the set NMOS (1u) cannot overcome the latch's PMOS (0.5u).
.subckt papcal_srlatch VDD VSS SP SN DOUT DOUTB

* set/reset pull-downs
XMS QB SP VSS VSS sg13_lv_nmos w=2u l=0.13u
XMR Q SN VSS VSS sg13_lv_nmos w=2u l=0.13u

* weak latch: holds the decision through the StrongARM's reset (both SP, SN low)
XLQ_P Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XLQ_N Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLQB_P QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
XLQB_N QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output buffers: DOUT = not QB, DOUTB = not Q, 10 fF each (~30 ps at ss)
XOD_P DOUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XOD_N DOUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XODB_P DOUTB Q VDD VDD sg13_lv_pmos w=2u l=0.13u
XODB_N DOUTB Q VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends papcal_srlatch
