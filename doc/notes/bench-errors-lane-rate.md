# errors: a bench that neither the lane's rate nor the calibration could fail

Seen (design review R19): the errors bench put 2 ns bits on the pins and had no offset to
remove. A half-rate slicer of a 1 Gb/s lane sees 1 ns bits, the pin data changing 0.5 ns either
side of its sampling edge (the preamp's tau about 0.3 ns), and a slicer whose pump did nothing
passed it with 0 errors.

Cause: the bench was written for the slicer's own clock, not for the lane; its expected bits
were the pin bits one for one, so nothing in it derived what the slicer should read.

Fix:
- benches/prbs7.tcl writes the pins at 1 Gb/s: two lead bits and 254 bits of 1 ns (two PRBS7
  periods), and VEXP, the bit at each of the 127 sampling edges (430.5 + 2m ns), read from the
  same sequence. A half-rate sampler of PRBS7 reads PRBS7 again (127 is odd): the test
  tests/tcl/prbs7.test checks that VEXP is the pin level at each edge, that the pins change
  0.5 ns either side of it and that the 127 samples hold every 7-bit window once.
- +15 mV bench offset inside the input short, as the wake bench puts it (`alter
  @pair_m1[delvto] = 15m`, run by scripts/pair_offset.tcl: a command bench).
- The counter reads DOUT 1.1 ns after each edge; a bit read while READY is low is wrong, so a
  late READY fails the row instead of shifting it.
- Whole-circuit settings of R20: benches/slicer.inc (reltol 1e-3, no xtrtol), `tran 2n 686n 0 20p`.

Result (1 Gb/s PRBS7 at +-10 mV, +15 mV bench offset, extracted core):
| corner | errors | READY after PD (ns) | CAL_ERR | minutes |
|---|---|---|---|---|
| tt | 0 | 402.5 | 0 | 7.4 |
| ss | 0 | 402.5 | 0 | 6.7 |
| ff | 0 | 402.5 | 0 | 8.1 |
| tt, planted fault pump_polarity | 89.9 | 530.5 (extension) | 1 | 8.1 |

With the pump's decision inputs swapped the loop pushes the offset the wrong way, READY comes
only after the extension, with CAL_ERR, and about half of the bits read after it are wrong.
