Supply trip spread by the sink's mismatch
=========================================

Failure
-------

The whole run on a clean clone (2026-12-24, comparator tail of L 20) missed both mismatch rows of the supply bench.
READY fell at 2.379 V at fast_hot sample 16, above the 2.37 V of ``supply_trip_fall_mismatch``, and rose at 2.384 V at slow_cold sample 16 in the run before it.
Over the 16 fast_hot samples the falling trip spread from 2.268 to 2.379 V, a sigma of about 30 mV.

Cause
-----

The decks of fast_hot and slow_cold, mismatch-free and sample 16, were rerun by hand with signoff's .spiceinit, with VREF, E8, UNDER and the sink's current written out.

.. list-table::
   :header-rows: 1

   * - Run
     - VREF at the falling trip
     - Sink current at the trip
     - Falling trip
   * - fast_hot
     - 1.2267 V
     - 2.87 nA
     - 2.298 V
   * - fast_hot sample 16
     - 1.2392 V
     - 4.51 nA
     - 2.380 V
   * - slow_cold
     - 1.2309 V
     - 0.61 nA
     - 2.302 V
   * - slow_cold sample 16
     - 1.2439 V
     - 1.06 nA
     - 2.365 V

E8 moved by under 1 mV.
Of the 82 mV at fast_hot, 12.5 mV is VREF, which is not trimmed in this bench; the rest is the sink's current, 57% high, which the stack of seven PMOS on VREF, in moderate inversion at the trip, turns into about 70 mV of VSG.
The sink was one NMOS of W 0.42 and L 1, 12.7 mV of threshold sigma in the kit's mismatch model.
The trip cell alone (stack, sink and hysteresis devices with VREF and E8 held at each corner's values), swept in DC over 40 seeds, gave a sigma of 22 to 32 mV, so the sink's mismatch, not VREF, set the spread.

Fix
---

The sink keeps the W/L of one W 0.42 L 1 device on nine times its area: three devices in series, each three wide (M53, M107, M108).
Its threshold sigma falls by three, and the short devices keep the trip's flatness over the corners, which the single W 0.84 L 2 sink had lost.
The sink current, and with it the supply current, does not change.
The stack is six devices instead of seven, which lowers the trip by about 20 mV, to the middle of the 2.2 to 2.37 V window.
The trip cell alone then gave a sigma of 5 to 7 mV.

A first cut, nine sink devices in parallel with a stack ten wide, met both mismatch rows (2.345 and 2.318 V at worst) but put ten times the stack's gate on VREF.
The ready bench at typical then gave a VREF peak of 2.33 V and a DAC reference 1.01% off at READY, against 1.57 V and 0.34% before, and the supply current rose by 13 nA. It was withdrawn.

Results
-------

``signoff sim signoff/smivref.toml supply --samples 16`` on the schematic (2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Falling and rising trip, typical, slow_cold, fast_hot
     - 2.293 / 2.316, 2.302 / 2.332, 2.297 / 2.317 V
     - 2.276 / 2.302, 2.287 / 2.322, 2.278 / 2.302 V
   * - Rising trip, 16 samples at slow_cold
     - up to 2.384 V
     - 2.295 to 2.336 V
   * - Falling trip, 16 samples at fast_hot
     - 2.268 to 2.379 V
     - 2.253 to 2.299 V

The calibrate, ready, recovery and powerup_slow_ramp benches at typical, and the ready and recovery benches at slow_cold and fast_hot, met their rows with the new cell: supply current 195.9 nA, DAC reference at READY 0.27, 0.03 and 0.13%, peak VREF 1.46, 1.35 and 1.32 V, READY 2.87, 4.11 and 2.20 ms after VBAT crossed 2.4 V, recovery 1.87, 1.99 and 3.33 ms (typical, slow_cold, fast_hot).
