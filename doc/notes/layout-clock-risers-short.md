# layout: CLKB and CLKL shorted at the latch's axis

Seen: LVS of the first full core: fewer devices and nets than the schematic; the clock gate's
inverter had its gate and drain on one net, and XT2's gate was on CLKB.

Cause: two Metal1 risers on the axis x = lx: XT1's gate contact down to the CLKB track and
XT2's gate contact up to the CLKL track. Their y ranges overlapped by 0.56 um.

Fix: the stage-2 tail's gate is now contacted beside the device and reached from below the N
row (CLKL under the N row, to its spine), so nothing but XT1's CLKB riser uses the axis.
