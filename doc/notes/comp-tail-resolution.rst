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

Later runs
----------

The whole run on a clean clone of commit c1bbc61 (2026-12-24) changed the start-up cell's device count, which moves the mismatch draws of the cells netlisted after it.
It had no miss at fast_hot sample 7, and one miss each at typical samples 2 and 4 and fast_hot samples 11 and 15.
Three of these decks were rerun by hand to 270 us with the comparator's nodes saved, at the bench's settings:

- fast_hot sample 11, fourth strobe, OUT 32.9 mV above CREF: YP 0.36 V above YN, ON fell to 1.29 V in 100 ns while OP stayed at 4.20 V, and one step of 6.5 ns then gave ON 4.05 V and OP 0.57 V. The miss came again.
- typical sample 2, fifth strobe, OUT 9.3 mV below CREF: both outputs fell together to about 2.7 V, OP went on to 1.30 V while ON came back to 3.00 V, and one step of 30 ns then gave ON 0.44 V and OP 2.87 V. The miss came again.
- fast_hot sample 15: the rerun, which differs from the bench's run only in its stop time, decided its sixth strobe (OUT 28.1 mV above CREF) right, and every other strobe too.

The signature is the one above: a latch on its small tail current, half-resolved for 100 to 200 ns, taken to its other state in one solver step with no input moving.
The run that stops at 270 us and the run that stops at 3 ms take different steps, and sample 15 decided differently between them.
Typical sample 4 was not rerun.

The whole run on a clean clone of commit 55f166b (2026-12-25), in which the logic's input bridge has one threshold and sees the CLK and START edges about 4 ns later, had none of those four misses and one new miss, at fast_hot sample 3.
Its deck was rerun by hand to 3 ms at the bench's settings, with signoff's start-up file and the comparator's nodes saved, and the miss came again:

- fast_hot sample 3, sixth strobe, OUT 21.9 mV below CREF: YN 0.26 V above YP, OP fell from 4.3 V to 1.24 V over about 100 ns while ON stayed near 4.2 V, and one step of 7.4 ns then gave ON 0.94 V and OP 4.06 V. The capture took that state at CAPEN, 0.72 us later, so DEC rose, and the sample ended with 260 uV of residual offset.

No input moved in that step, so this is the signature above. The deck was not rerun at a shorter step limit.
