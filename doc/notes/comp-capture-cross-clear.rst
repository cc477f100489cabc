Capture latch set against the resolved latch
============================================

Failure
-------

With the delayed capture, the calibrate bench over 16 samples (``signoff sim signoff/smivref.toml calibrate --corner CORNER --samples 16``, schematic, 2026-12-24) counted decision misses at fast_hot samples 4, 9, 13 and 14 and slow_cold sample 12.
Samples 13 and 14 at fast_hot lost their MSB strobe with OUT 481 mV below and 502 mV above CREF, and ended at 1309 and 1637 uV of residual offset; sample 9 ended at 580 uV.
The decision bench had given no wrong decision over 16 samples at either corner.

Cause
-----

The deck of fast_hot sample 14 was rerun to 150 us with the comparator's nodes saved, at the bench's step limit of 10 us and at 0.2 us.
At the MSB strobe ON fell to 0 V and OP stayed at VBAT, the right resolution for OUT above CREF, so ONB was high and OPB low.
About 0.85 us later CAPEN rose, and within one solver step of about 9 ns D1 set, CAPTB fell, and D0 set too; at 10 us D1 then fell back and DEC stayed low, at 0.2 us both stayed set.
OPB, the only input that sets D0, never left VSS.

Once CEB is low each capture latch is a pair of cross-coupled gates, and CAPTB gates both set paths.
With D0 set, CAPTB is low, D1's set path is off although ONB is high, and D0 holds itself: the wrong capture is a state the circuit can sit in while the StrongARM latch holds the right decision.
In a step far longer than the capture latches' own time constants, the solver settles on either state.
CAPTB's fall also drove E0, the node between the set devices, to -0.43 V, so MA04 conducted with its gate on VSS and pulled on D0B.
Whether the drawn circuit could reach the wrong state from that kick alone was not determined; the circuit allowed it, and the decision depended on the simulator's step.

Fix
---

Each capture latch's output gate has a third input, the other StrongARM output's inverter: MA013 and MA014 clear D0 while ONB is high, MA113 and MA114 clear D1 while OPB is high.
While the StrongARM latch is resolved, the latch of the losing side is held cleared, so a capture against the decision is no state of the circuit at any step.
Once EQ resets the StrongARM latch, ONB and OPB are both low and the captured latch holds as before, until CEB clears it.
During the common droop both inverter outputs can be high together; CEB holds both latches cleared through that time anyway.

Results
-------

The same deck with the four devices added decided both of its strobes right at both step limits (MSB at +502 mV: DEC high; bit 4 at -627 mV: DEC low).
With this comparator and the tail of L 20, the calibrate bench over 16 samples (``signoff sim signoff/smivref.toml calibrate --corner CORNER --samples 16``, schematic, 2026-12-24) had no decision miss in the first 15 samples at slow_cold (sample 16 not run) and one in 16 at fast_hot, sample 7, where the latch itself flipped (see the note on the half-resolved latch flipped in one solver step); the residual offset was at most 169 uV at fast_hot.
