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

Fix tried and withdrawn
-----------------------

Each capture latch was made to set only while the other latch output was still above its inverter: the set path of D1 got a series NMOS on OPBB, the complement of OPB, and that of D0 one on ONBB, each with its dual PMOS on the latch's pull-up side.
The deck of sample 13, with that comparator in place of the old, returned DEC high at the bit-3 strobe, and so did fast_hot sample 16 of the merged circuit at its bit-2 strobe, where the old comparator had set both capture latches with OUT 73 mV below CREF and ended at 478 uV.
The decision bench at typical, slow_cold and fast_hot, mismatch-free, gave 0 wrong decisions at both step limits, with the same handshake margins.
In the whole signoff run with it, however, slow_cold sample 3 ended at 1479 uV, code 40, against 8 uV with the old comparator.
Its bit-3 strobe came with OUT 339 mV above CREF and YP above YN as in the strobes that decided high, and D0 rose 48 ns into the strobe while ON was falling through 1.5 V and ONB and OPB both read low at the saved points.
The cause was not found in the time left, so the change was withdrawn and the race stays open.
