# layout: Magic hangs on a dummy left off its well

Seen: the first preamp drawing timed out in LVS (`signoff run`, 3 minutes); Magic had written
4 kB of flat.spice and stopped. A backtrace showed ext2spice looping in nDecimals on a
capacitance of inf between the inner dummy of the W1 well and W1 (flat.ext: `cap ... inf`).

Cause: the Metal2 strap that ties each load's dummies to the well's tie ended at the inner
dummy's stripe instead of its centre via, so that dummy's drain, gate and source formed a net
of their own, joined to the well only through its junctions. Magic gives such a net an
infinite coupling capacitance and ext2spice never finishes printing it.

Fix: the strap runs to the dummy's centre via (layout/papcal_core.py, loads). A dummy is now
one Metal1 block over both stripes and its gate contact, with one via to the well's strap.
Any unconnected device net can do the same: LVS that times out is the first sign.
