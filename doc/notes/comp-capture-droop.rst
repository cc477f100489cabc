Capture on the common droop of the latch
========================================

Failure
-------

With the supply condition of READY and before the DAC slew helpers, the calibrate bench at slow_cold ended mismatch sample 13 at code 40 with 629 uV of residual offset, where the merged circuit ended it at code 37 with 16 uV.
Rerun by hand with the comparator's nodes saved, the bit-3 strobe at 172.6 us came with OUT 88 mV above CREF, and the comparator returned DEC low, while the strobes before and after it with OUT above CREF returned DEC high.

Cause
-----

At that strobe both latch inputs sat above VBAT, YP at 2.99 V and YN at 2.26 V, because the preamplifier had swung DA and DB by more than a volt through the offset storage capacitors and YP was held by the junction of its reset switch.
Both input devices of the StrongARM latch were fully on, and both outputs drooped together before the latch regenerated.
ON fell to 1.2 V and went on to 0 V, the right way, but OP, the side that recovers to VBAT, had drooped past its skewed inverter as well, and OPB set the D0 capture latch first, 10 ns into the strobe.
A capture latch is set by the first output that passes its inverter, and nothing clears it before STROBE falls, so the droop decided.
The bit-4 strobe before it had the same input levels with ON falling, and there D1 won, so the outcome followed small differences in the droop rather than the input.

Fix
---

Each capture latch now sets only while the other latch output is still above its inverter: the set path of D1 has a series NMOS on OPBB, the complement of OPB, and that of D0 one on ONBB, each with its dual PMOS on the latch's pull-up side.
During a common droop that takes both outputs past their inverters neither latch sets, and the one whose opposite output comes back to VBAT sets as the latch resolves.

Results
-------

The same deck of sample 13, with the new comparator netlist in place of the old, returned DEC high at the bit-3 strobe and low, high, high at the first three strobes, as the input signs ask.
The decision bench at typical, slow_cold and fast_hot, mismatch-free, gave 0 wrong decisions of 12 at both step limits, and handshake margins of 110.8, 163.8 and 77.2 ns, as before the change.
