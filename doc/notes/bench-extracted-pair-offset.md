# benches: the bench offset on an extracted core

Seen (clean-clone CI of d3f3956, the core extracted in signoff/papcal.toml): wake, wake_neg,
drift, drift_zero, cal_pins, cal_pins_dc, refresh10 and calerr gave no value. Each set its
bench offset with `alter @n.xana.xcore.xpre.xm1.nsg13_lv_nmos[delvto]`; Magic's netlist of the
drawn core is flat and renumbered (X0..X99), and XM1 is four fingers there (x48, x64, x82,
x94 in that run), so no device of that name exists.

Fix: the decks mark the line `alter @pair_m1[delvto] = VALUE`, and signoff runs them through
scripts/pair_offset.tcl (a [[bench]] command). The script finds, in the netlist signoff gives
the run, every sg13_lv_nmos under papcal_core whose gate is the net xpre.gp (xpre_gp once
flat), checks that their widths add up to XM1's in cells/papcal_preamp.sp, and writes one
alter a device. The same deck runs on the schematic (one device, xpre.xm1). tests/tcl/pair.test
holds its cases.
