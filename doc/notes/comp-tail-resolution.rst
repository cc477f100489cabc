Half-resolved latch flipped in one solver step
==============================================

Failure
-------

With the capture latches cleared by the other side (see the note on the capture latch set against the resolved latch), the calibrate bench at fast_hot over 16 samples (``signoff sim signoff/smivref.toml calibrate --corner fast_hot --samples 16``, schematic, 2026-12-24) still counted one decision miss, at sample 7.
Its bit-1 strobe had OUT 10.6 mV above CREF, about 1.8 times the 6 mV threshold budget at OUT, and returned DEC low; the search still ended at 77 uV.

Cause
-----

The sample's deck was rerun to 236 us with the comparator's nodes saved, at the bench's step limit of 10 us and at 0.2 us.
The preamplifier gave the latch inputs 82 mV the right way (YP above YN), and at both limits ON fell while OP stayed at VBAT.
The tail, one NMOS of W 0.42 and L 20, carried well under a microampere with its drain at 0.13 V, so ON took about 170 ns to fall from VBAT to 1.67 V.
At 0.2 us ON went on down and DEC rose.
At 10 us the solver took one step of 8 ns from ON at 1.67 V and OP at 4.20 V to ON at 4.09 V and OP at 0.40 V, the latch's other state, and the capture took that.
No input or control line moved in that step.

A latch that spends some 170 ns near its balance point gives the solver long, smooth steps there, and at the end of one of them it can settle on either state of the latch.
The decision thus depended on the simulator's step.

Attempt, withdrawn
------------------

A tail of W 0.42 and L 4, five times the current while the latch resolves, resolved the same strobe in about 70 ns and decided it right at both step limits.
With it the calibrate bench over 16 samples at each corner (``signoff sim ... calibrate --corner CORNER --samples 16``, 2026-12-24) had no decision miss in 48 samples, and the decision bench at fast_hot over 16 samples no wrong decision.
The whole run on a clean clone (``.ci/run``, commit b2439ef, 2026-12-24) then returned one wrong decision at slow_cold in the mismatch-free part and in samples 1, 4, 9 and 12, each a strobe of plus or minus 100 uV at the 2 us step limit, decided right at 0.2 us.
The row decision_wrong had been met with the tail of L 20, so the tail is back at L 20.
The miss at fast_hot sample 7 stays in signoff/pending after three recorded attempts: the capture latches held cleared until CAPEN, the capture latches cleared by the other side, and this tail.
The next step is a latch whose regeneration does not rest on a few hundred nanoamperes at slow_cold nor on a large tail at fast_hot, for example a tail current that follows the replica current as the preamplifier's does.
