Supply bench from a battery ramp
================================

Failure
-------

At the crossing slow_cold_4v2 (ss, 4.2 V, 0 C, high passives) the supply bench gave no trips.
Its operating point search, from the general hint of the benches, ended with VREF at 2.69 V and READY low.
READY was therefore low at 1 ms, before the slow fall, and the bench's check set both trips to 0 V, while the ready bench from a 100 us battery ramp reached READY 3.44 ms after VBAT crossed 2.4 V at the same crossing.

Cause
-----

The bench started from a state that the part never reaches on its own.
The search at this corner fails gmin and source stepping, as the note on the operating point at slow transistors, 4.2 V and 0 C describes for the loop, decision and calibrate benches, and the fallback transient of 10 us does not leave the state it lands in.

Fix
---

The supply bench now ramps VBAT from 0 V to the corner's supply in 100 us from an all-zero start (uic), holds it until 5.2 ms, and only then goes to 2.6 V and into the slow fall and rise, each 5 ms later than before.
The hint is gone.
READY must be high at 6 ms, at the end of the hold at 2.6 V, and low at the bottom of the dip, or both trips read 0 V as before.
The ratio of READY to VBAT that the trips are read on has 1 uV added to VBAT, so it is defined at the start of the ramp.

Results
-------

Supply bench, mismatch-free, ``signoff sim``, one run each.

.. list-table::
   :header-rows: 1

   * - Corner
     - READY falls at
     - READY rises at
   * - typical
     - 2.293 V
     - 2.316 V
   * - slow_cold_4v2
     - 2.302 V
     - 2.332 V

At typical the trips are those of the bench from its operating point (2.293 and 2.316 V), and one run takes about 85 s.
