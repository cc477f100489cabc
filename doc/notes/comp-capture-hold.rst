Capture latches set together without input
==========================================

Failure
-------

The decision bench at fast_hot, mismatch sample 3, returned one wrong decision at the 0.2 us step limit, at the seventh strobe (-1.2 mV), while the 2 us run decided every strobe right.
Rerun by hand with the capture latches' nodes saved, YN sat 0.6 V above YP and OP was falling the right way, through 1.48 V, 66 ns after STROBE rose.
In one step of 0.6 ns at 203.430 us both D1 and D0 went from 0 to about 3 V, with CAPEN, ONB and OPB all low, so DEC rose and stayed high.

Cause
-----

Each capture latch was cleared only while STROBE was low.
From the rise of STROBE until CAPEN, both were bistable and held in the cleared state by their own feedback alone, with no set path driven, and the solver's step moved them both into the other state.
The delayed capture had made that window about 1 us long, against some tens of ns when the latches were set from the first output through its inverter.

Fix
---

The capture latches are cleared by CEB, the inverted capture enable, in place of STROBEB.
They are now held cleared through the whole delay and become bistable only once CAPEN has risen and one set path is driven by a settled latch output.
They still clear a few ns after STROBE falls, once the delay capacitor is precharged.
The deck of fast_hot sample 3 with this comparator decided every strobe right at both step limits, with the same handshake margin (77 ns).
