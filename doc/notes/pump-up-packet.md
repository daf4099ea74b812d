# pump: up packets smaller than down packets

Seen (first round): coarse up steps 0.8-1.9 mV against down 2.8-3.0 mV; up/down match
-62..-79 %; the common mode fell 24-39 mV in 40-80 decisions. The whole slicer showed the
wells' common mode walking from VREST (1.0 V) to 0.943 V during a wake.

Cause (second round, pump_fast, ideal references): the shared dump node D did not sit at
VREST but at 0.90-0.94 V at tt - its 5T follower could not source the difference between
the up and down currents - so U and Z rested 60-130 mV below the wells. Each packet first
charged U's or Z's capacitance (MU's drain alone is ~80 fF) from D's level to the well's:
up packets lost C x dV, down packets gained it. The packet's end was also make before
break (the dump closed a gate before the well switch opened), shorting the well to D.

Fix:
1. Four paths, one source each (MU1, MU2 up; TD1, TD2 down), each parked between packets
   on its own well's guard node Gi, a follower of Wi, so U and Z rest at the well's voltage.
2. Break before make at both edges (dump gates NAND(eA, nA)).
3. The two paths not fired feed each other during a packet (cross links), so no guard
   carries a packet's current.
4. The up mirror ratio 2.2 with a drain-to-gate resistor on the diode MPD, so MPD works at
   MU's Vsd (~0.2 V): idle up/down currents 39.7/40.9 uA at tt (2.0 and a plain diode gave
   35/40).

Result (pump_fast, 10 coarse + 10 coarse + 10 fine + 10 fine decisions): coarse match
-14.7 / -14.0 / -9.2 % at tt / ss / ff (was -91 % at tt); common mode -5.5 / -4.7 / -3.7
mV over the 40 decisions (was -24 mV at tt). Open: the first ~5 coarse
decisions after CAL rises are weak while vpu slews (MU's gates, ~0.6 pF, from its fine
level), and the match is not yet inside +-20 % at every corner.
