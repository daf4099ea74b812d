* ----------------------------------------------------------------------------------------------
* papcal_srlatch: set-reset latch with push-pull outputs
* ----------------------------------------------------------------------------------------------
.subckt papcal_srlatch VDD VSS SP SN DOUT DOUTB

* complements of the set and reset
* Low threshold (0.5u/1.5u): they turn early; the latch's loser stays below ~0.28 V.
XSB_P SPB SP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSB_N SPB SP VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XRB_P SNB SN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRB_N SNB SN VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* drivers: SP high -> DOUT up, DOUTB down; SN high the reverse; both low: all off
XDU DOUT SPB VDD VDD sg13_lv_pmos w=3u l=0.13u     ; 10 fF in ~40 ps at ss
XDD DOUT SN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XBU DOUTB SNB VDD VDD sg13_lv_pmos w=3u l=0.13u
XBD DOUTB SP VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* keeper: holds the state while SP and SN are low
* Long and narrow, so that a driver overrides it within a few ps.
XKA_P DOUTB DOUT VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XKA_N DOUTB DOUT VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XKB_P DOUT DOUTB VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XKB_N DOUT DOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.3u
.ends papcal_srlatch
