Dead core state of 5 nA
=======================

Failure
-------

In the calibrate bench at slow_cold, mismatch samples 9 and 14 started from an operating point with VREF at 0.567 and 0.574 V and 4.4 and 5.1 nA from VBAT, and stayed there.
The calibration then left 54.0 and 52.5 mV between the OTA inputs, with A above B.

Cause
-----

In sample 9 VG sat 0.976 V below VBAT, the emitters at 0.543 V (A), 0.489 V (B) and 0.489 V (E8), and SNS within 2 mV of VBAT.
R1 carried almost no current, so A sat Vt ln 8 above B, and the OTA's NMOS input pair had no gate drive at that level to pull VG down.
A single mirror unit swept alone at ss and 0 C carries about 0.1 nA at that VSG, against about 10 nA at the running VSG of 1.28 V.
The sense copy MSNS thus had about 0.1 nA to give, while M14, the only pull-down of SNS with the start-up bias off, leaks 2.5 pA at ss and 0 C.
MSNS, with almost no voltage across it, supplied that leak and held SNS at VBAT, so the start-up cell did not act.

The sense copy of a running core is thus only 70 to 100 times that of the dead core at slow_cold.
No device here gives a sink between the two copies at every corner without a large standing current, as the table shows for the spread over ss, tt and ff, 0, 37 and 70 C, and 2.4 and 4.2 V.

.. list-table::
   :header-rows: 1

   * - Device
     - Current
   * - NMOS W 2 L 0.5, gate on VSS (M14)
     - 2.5 pA to 178 pA
   * - native NMOS W 1 L 25, gate on VSS
     - 27 pA to 1.28 nA
   * - four PMOS W 0.42 L 20 in series, gate on VSS
     - 129 nA to 844 nA

Fix
---

The start-up cell now reads the state of the core at the emitters.
A PMOS pair (M27 on A, M28 on B) on a tail copy of a tenth of a mirror unit (M26 and M40 to M52) drives a 4 to 7 NMOS mirror (M29, M30), so that LOW rises once A is more than about half of Vt ln 8 above B.
LOW turns on M31, which pulls SNS low, and the start-up bias and the injector then act as on a ramp.
The decision compares two halves of the same tail and does not depend on the level of the core current, so it holds from a dead core of 13 pA of tail up to the running state.
The running loop holds A and B within the OTA offset, a few mV before the trim.
The cell has two new ports, A and B, in the analog top and the loop bench.

The trip point, swept alone against a unit copy with SNS at VBAT, sits at these values of A above B, flat within 1 mV over 2.4 to 4.2 V and over VSG of 1.0 and 1.25 V.
Over 24 mismatch samples at ss, 0 C and 2.4 V it has a sigma of 3.0 mV.
With A and B equal, M31 and M14 sink at most 0.7% of the sense copy at the running VSG.

.. list-table::
   :header-rows: 1

   * - Process
     - Trip at 0 C
     - Trip at 70 C
     - Vt ln 8 at 0 C / 70 C
   * - ss
     - 26.4 to 26.7 mV
     - 33.1 to 34.0 mV
     - 49 / 61 mV
   * - tt
     - 26.0 to 26.9 mV
     - 33.1 to 34.1 mV
     - 49 / 61 mV
   * - ff
     - 26.0 to 27.0 mV
     - 33.3 to 34.2 mV
     - 49 / 61 mV

Two first cuts failed on the 100 us ramp at typical.
With an NMOS mirror of W 2 L 16, the mirror gate lagged the core as it started, LOW rose for about 50 us while B was already above A, and VREF overshot to 2.8 V instead of 1.8 V, with READY 1.5 ms after VBAT crossed 2.4 V while VREF was still about 2% high.
With the pair bodies on VBAT, the ramp coupled LOW up to 1 V before the core started.
The mirror is now W 1 L 4 and the bodies are on PAIR, and the 100 us ramp behaves as before: in the startup bench at typical VREF overshoots to 1.80 V, as it did, and READY comes at the same times.

The operating point hint of the benches now names the start-up cell's nodes in their running state.
Without them, the search for slow_cold sample 9, which had ended in the dead state, failed gmin and source stepping and went on from a transient operating point at VREF 0.48 V.

Bench
-----

The dead_core bench holds VG 0.98 V below VBAT and SNS at VBAT through the operating point and lets them go at 20 us, and the row startup_dead_core reads VREF 4 ms later.
One run takes about 32 s.
With the former start-up cell VREF stayed at 0.548 V at slow_cold, so the row fails there, while at typical it crept back to 1.162 V and at fast_hot it reached 1.227 V.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - slow_cold sample 9: VREF before trim, after trim
     - 0.567 V, 0.548 V
     - 1.220 V, 1.233 V
   * - slow_cold sample 9: residual offset, VBAT current
     - 53.95 mV, 4.4 nA
     - 30 uV, 147.7 nA
   * - slow_cold sample 14: VREF before trim, after trim
     - 0.574 V, 0.563 V
     - 1.210 V, 1.232 V
   * - slow_cold sample 14: residual offset, VBAT current
     - 52.54 mV, 5.1 nA
     - 37 uV, 147.3 nA
   * - READY after 2.4 V, startup bench, typical / slow_cold
     - 2.40 / 3.56 ms
     - 2.40 / 3.56 ms
   * - READY after 2.4 V, ready bench, fast_hot
     - not run
     - 1.61 ms
   * - VBAT current at the operating point, typical / slow_cold / fast_hot
     - 189.3 / 146.0 / 251.2 nA
     - 191.6 / 147.9 / 254.0 nA

In the calibrate bench at slow_cold 13 of 14 samples now end with at most 366 uV of residual offset, sample 12 included, which had 3.8 mV.
Sample 8 stops before its first step on too many analog and event-driven alternations, as it did before, and gives no value.
The ready, recovery, loop and dead_core benches at typical gave READY 2.41 ms with VREF 0.09% from its settled value, 1.73 ms of recovery and 88.5 degrees of phase margin, close to their values before.

Slow ramp
---------

In the powerup bench at typical the 20 ms ramp then calibrated wrongly, to VREF 1.168 V against 1.230 V, so its three rows failed.
On that ramp the former cell sat in the same low-current state from VBAT 1.5 V until about 2.0 V, and READY rose at 13.9 ms with VBAT at 2.10 V.
The detector starts the core at 10.1 ms, and READY rose at 12.8 ms with VBAT at 1.92 V and VREF settled, below the range in which the calibration is right.
READY now also waits for a supply condition, which READY below the supply range describes.

The mismatch-free calibrate deck at fast_hot, which had stopped at 0.112 ms on the time reversal, now runs through with the logic 13.5 ps ahead of ngspice, which the benches accept as described in Time reversal in the co-simulated logic.

With the supply condition of READY
----------------------------------

The calibrate bench at slow_cold over 16 samples, with the detector and the supply condition, gave these figures.
The mismatch-free part ended at code 32 with 13 uV and 148.6 nA.

.. list-table::
   :header-rows: 1

   * - Sample
     - Residual offset
     - VREF
     - Code
   * - 1
     - 59 uV
     - 1.22469 V
     - 32
   * - 2
     - 92 uV
     - 1.23267 V
     - 38
   * - 3
     - 4 uV
     - 1.23090 V
     - 33
   * - 4
     - 55 uV
     - 1.23257 V
     - 33
   * - 5
     - 93 uV
     - 1.23171 V
     - 38
   * - 6
     - 119 uV
     - 1.23005 V
     - 36
   * - 7
     - 30 uV
     - 1.23052 V
     - 33
   * - 8
     - 87 uV
     - 1.23480 V
     - 27
   * - 9
     - 29 uV
     - 1.23314 V
     - 27
   * - 10
     - 45 uV
     - 1.22837 V
     - 25
   * - 11
     - 16 uV
     - 1.22741 V
     - 35
   * - 12
     - 66 uV
     - 1.23507 V
     - 30
   * - 13
     - 629 uV
     - 1.22740 V
     - 40
   * - 14
     - 35 uV
     - 1.23326 V
     - 23
   * - 15
     - 67 uV
     - 1.23152 V
     - 38
   * - 16
     - 36 uV
     - 1.23058 V
     - 38

Samples 9 and 14 now leave the dead state.
Sample 13 ends three codes high, while the same sample with the supply sink's gate on A had ended at code 37 with 3 uV; its decisions have not been read yet.
Sample 1 gave a value in this run, without the overflow error of its operating point search.
