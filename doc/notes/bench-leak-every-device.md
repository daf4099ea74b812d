# blk_leak: the preamp's loads on the wells, and a clock that read current no charge carried

Seen (design review R18): blk_leak held bias, wellhold and pump only. The preamp's PMOS loads
sit in the wells with their VDD-side diffusion forward biased by VDD - W, the largest leak of
the hold budget, and no bench measured it.

## 1. The core on the wells
blk_leak now holds the drawn core as well (extracted in signoff): CLK at 500 MHz, CLKEN high,
CAL low, inputs at vcm through 200 ohm, its SP/SN and CLKL driving the pump. 0 V sources
between each well's source and each block's well terminal give each block's share.

## 2. A bench fault found on the way: the pulse clock's breakpoints
With CLK from a pulse source the core's share read about -110 to -130 pA at every point near
balance (W from VDD - 0.05 to VDD - 0.2 V, and W1 = W2 = VDD), where an operating point gives
+0.6 to -9 pA. A 0 V source on each load finger's bulk put half of it in the loads' bulk
terminals, the rest in the extracted capacitors on the wells: capacitive current, no
conduction. Cause: after each breakpoint (four a cycle from a pulse) ngspice takes a
first-order step, and with it the trapezoid average of the spiky capacitive currents is no
longer the charge moved. Fix: the clock is a breakpoint-free source, VDD/2 (1 + tanh(20 sin)),
edges about 35 ps; the same points then read +1.5 pA (VDD - 0.1 V) and +3.7 pA (VDD), against
+0.6 and +3.1 pA by .op. The floor of the method is now about 20 pA (one end point).

## 3. The wake latches
The pump and wellhold now carry wake latches (pnd), which PD_A never sets in this bench;
from an operating point they may start either way (W at VDD - 0.425 V read -1.15 uA through
the wellhold's PD tie). The bench sets them as a wake leaves them, by .ic, as benches/power.sp does.

## 4. The figure at ff (row hold_leak, limit 200 pA): 734 pA, missed
Current from the source into each well, pA (positive: in hold the leak discharges the well),
and its shares:
| well at | total | core | pump | wellhold |
|---|---|---|---|---|
| VDD - 0.425 V | -532 / -544 | -523 / -536 | -2 | -7 |
| VDD - 0.35 V | -134 | -138 | 7 | -3 |
| VDD - 0.3 V | -45 | -57 | 13 | 0 |
| VDD - 0.2 V | 28 | -3 | 25 | 5 |
| VDD - 0.1 V | 48 | 1 | 37 | 10 |
| VDD - 0.05 V | 54 | 3 | 39 | 12 |
| VDD | 734 / 710 | 4 / -20 | 435 | 295 |

Where it goes, from operating points with a 0 V source on each device's well terminal:
- Low end (VDD - 0.425 V): the preamp loads MP1/MP2, each drawn as two fingers of 0.5 um with
  the VDD diffusion between them. Each finger's VDD-side junction: gate-edge component 234 pA,
  bottom 28 pA, STI edge 0.3 pA: 524 pA a well, into the well. The gate-edge part (89 %) goes
  with the gate width on the VDD side, 1 um a load whatever the finger count, about 470 pA/um
  at 0.425 V; it falls about 3.5 times a 75 mV step (139 pA at VDD - 0.35 V), ideality near 2.
  The bottom part, 297 pA/um2 on 0.19 um2, is the budget's 290 pA/um2.
- Top end (VDD): the pump's up current source XMU1 (370 pA) and the wellhold's join switch
  XSJ1A (260 pA), each a PMOS channel at Vsg = 0 from the well to the guard node, which the
  guard holds short of VDD; the pump's guard input 45 pA, the wellhold's 35 pA, the pump's down
  source 20 pA.

Open (not in the bench's files): the core's part needs a narrower load, a higher VLO (VDD -
0.35 V gives 139 pA) or more hold capacitance; the top end is the guards' shortfall at VDD
(wellhold-hold-leakage.md). The row stays pending.
