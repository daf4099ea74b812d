* pair case: a deck with the marker (written for tests/tcl/pair.test)
.include tests/cases/pair/deck.inc
.control
alter @pair_m1[delvto] = 15m
tran 1n 10n
.endc
.end
