# Preamp: switch terminals in the wrong order

Seen: the gates of the input pair sat 0.1 V below the pins and followed a 20 mV input by 1.4 mV;
70 uA flowed out of each pin (build/dbg/op.sp, tt).

Cause: the series switches and then the CAL join switches were written drain, source, gate,
bulk; the kit's sg13_lv_nmos/pmos subcircuits take drain, gate, source, bulk, so the pin drove a
gate and the CAL net shorted the input to the join node.

Fix: every switch rewritten d g s b; the operating point now has the gates at the pins (755.0/745.0
mV for 755/745 mV pins) and 15 pA into each pin.
