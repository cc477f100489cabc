Supply bench lost its solution at slow transistors, 4.2 V and 0 C
==================================================================

Failure
-------

``make crossings`` on the circuit with the comparator's tail of L 4 (2026-12-24) gave no supply trips at slow_cold_4v2: READY was low at 6 ms, before the slow fall, so the bench's check set both trips to 0 V.

Cause
-----

The deck was rerun by hand with signoff's .spiceinit to 7 ms with VBAT, VREF, READY, VG, A and B written out.
From the all-zero start, the trapezoidal rule at the deck's 10 us step limit left the solution at 0.3 ms, with B at 22 V and VREF at -511 V, and the part never came back.
The same deck to 1.5 ms with the trapezoidal rule at a 2 us limit, and with gear at 10 us, gave the same start: VREF rose from 0.25 V at 0.25 ms to a peak near 2.64 V at 0.5 ms, the core's start-up overshoot at this crossing, and came down to 1.254 V at 1.5 ms.
The failure was the integration method's, not a state of the part.

Fix
---

The supply deck integrates with gear, as the decision, DAC and level-shifter decks already do.
The overshoot itself stays an open miss of the crossings (ready_peak).

Second failure
--------------

The whole run on a clean clone with the comparator's tail of L 20 (2026-12-24) gave no supply trips at slow_cold sample 6: READY was low at 6 ms.
The deck was rerun by hand with VREF, E8, VG, DEAD and LIVE written out.
At 0.752 ms, as the core started, gear took one step of 1.3 us across the fall of DEAD, and the next point had VREF at -9.4 V and E8 at -2.3 V.
After it VREF sat 0.95 V above VBAT for the rest of the run, a state that no circuit fed from VBAT holds.
The same deck to 2 ms with trtol=1 or with reltol=1e-4 in place of the defaults followed the start: DEAD fell in about 2 ns, LIVE rose, and VREF and E8 passed the edge without a kink (0.48 and 0.54 V), then rose to 1.38 V at most.
The start itself has no race: what changed between the runs was the step across a 2 ns edge, and only the step with the default tolerance left the rails.

The supply deck now sets trtol=1, which shortens the steps at fast edges, and it checks that VREF stays within 0.3 V of the rails over the whole run; a run that leaves them reads both trips as 0 V, which fail their rows.
The supply bench over 16 samples at slow_cold and fast_hot took 82 core-minutes with trtol=1 (11 minutes on 8 cores).
