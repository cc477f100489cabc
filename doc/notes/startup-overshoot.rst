Start-up overshoot into the high-current state
==============================================

Failure
-------

In the ready bench at fast_hot, VREF rose to 2.40 V about 100 us after the 100 us battery ramp and took about 1 ms to come back.
READY came at 1.66 ms while the trim DAC reference, which follows the core, was still 2.3% above its settled value, so the row ready_dac failed there.
At the crossings it failed at fast_hot_2v4 (3.0%) and fast_slow_passives (1.3%).
A part with 6 mV of offset trimmed with that step keeps about 150 uV of extra residual.

Cause
-----

The analog top was rerun from the ready deck with the start-up cell's nodes saved.

.. list-table::
   :header-rows: 1

   * - Time at fast_hot
     - Event
   * - 100 us
     - the ramp ends, the injector sinks 746 nA from VG and VG falls at about 20 mV/us
   * - 117 us
     - VG passes its running level, 1.174 V below VBAT, while VREF still sits at 0.25 V
   * - 127 us
     - the core's current appears at VREF, with VG already 1.27 V below VBAT
   * - 140 us
     - SNS has passed its inverter and LIVE turns the injector off, with VG 1.43 V below VBAT
   * - 200 us
     - VREF peaks at 2.40 V, with B 116 mV above A
   * - 0.2 to 1.2 ms
     - the OTA pulls VG back up at about 0.25 mV/us, about 9 nA on the 37 pF of VG

Each mirror unit is 14 devices of L 20 in series, and its drain current follows a step of VG only after a transit of some 10 us.
The sense copy MSNS is such a unit, and so is every branch of the core, so the start-up cell sees the core start only when VG is already that transit ahead of it.
The injector is a copy of the start-up bias, which comes from PMOS with their gates on VSS and grows with VBAT and with the process.
It sank 150, 320 and 746 nA at slow_cold, typical and fast_hot, and VG went 50, 96 and 256 mV past its running level, with VREF peaks of 1.43, 1.72 and 2.40 V.
The overshoot is thus set by how fast the injector moves VG against how fast the mirror follows.

Fix
---

The injector now passes through a switch (M106) that a rate limiter opens only while VG does not lead the mirror.
A short copy of VG, one PMOS of W 0.45 and L 20 (M85), settles within a few us and sources into FAST.
A copy with the mirror's own stack, 14 PMOS of W 0.45 and L 20 (M86 to M99), lags VG as the core does, and a 1 to 25 mirror (M100, M102) sinks 25 times its current from FAST.
Settled, the short copy carries 14 to 17 times what the stack carries over VSG of 0.95 to 1.45 V at the three corners, so FAST rises and opens the switch through an inverter (M104, M105) once the short copy carries more than about 1.5 times that ratio, some 50 mV of lead.
VG therefore moves no faster than the core's mirror follows, and the injector still stops on SNS as before.
A sink of 1/190 of the bias (M103) holds FAST low while both copies are still off during the ramp.
The copies' mirror returns through M101, which DEAD opens, so none of it draws current once the core runs.

A first cut compared the short copy with a fixed share of the bias.
A share that stopped the injector just below the running level at fast_hot (1/33 of the bias) stopped it 165 mV below at slow_cold, where the bias is five times smaller and the copy in moderate inversion, and the core sat at VREF 0.11 V for 1.2 ms.
A tenth of the injector left free to go on moved VG 70 mV past its level at fast_hot before SNS turned it off, and gating that tenth with LOW left it off at slow_cold, where LOW rose only after 1.2 ms.
With an inverter of L 20 the switch lagged FAST, the injector chattered while FAST sat near its threshold at typical, and the ready bench gave peaks of 1.62 and 1.76 V and READY 55 us apart at its two step limits.
Pulling GI down from FAST instead of switching the injector removed the offset sink with the bias, so FAST stayed high and the core crept from 190 to 800 us at typical before it started.

Results
-------

Ready bench, mismatch-free, on the schematic, one run of ``signoff sim signoff/smivref.toml ready --corner CORNER`` a corner on the merged circuit with the delayed-capture comparator (2026-12-24).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - DAC reference at READY against its value at 6 ms, typical / slow_cold / fast_hot
     - 0.44 / 0.04 / 2.28%
     - 0.34 / 0.03 / 0.10%
   * - Peak VREF after VBAT crosses 2.4 V
     - 1.72 / 1.43 / 2.40 V (from the rerun deck)
     - 1.57 / 1.38 / 1.31 V (ready bench)
   * - READY after VBAT crosses 2.4 V
     - 2.50 / 3.70 / 1.66 ms
     - 2.83 / 4.09 / 2.19 ms

The peak at typical, 27% above the settled VREF, is the rest of the overshoot: the limiter lets VG lead by about 50 mV, and the row ready_peak holds it at 1.7 V.
