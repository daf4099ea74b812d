* pair case: a deck without the marker (written for tests/tcl/pair.test)
.control
alter @n.xana.xcore.xpre.xm1.nsg13_lv_nmos[delvto] = 15m
tran 1n 10n
.endc
