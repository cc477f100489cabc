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
