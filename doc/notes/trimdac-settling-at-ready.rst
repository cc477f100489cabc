Trim step still settling at READY
=================================

Failure
-------

The startup bench, run by hand with the header of slow_cold mismatch sample 10 (code 25), gave READY 3.98 ms after VBAT crossed 2.4 V and a calibration from START at 4 ms that ended with VREF at 1.23435 V, 4.8 mV (0.39%) above the calibrate bench's 1.22958 V for the same sample, about two codes.
The same deck with START moved to 9 ms ended at 1.22960 V.
VREF itself was within 0.1% of its settled untrimmed value at READY, so the difference came from the trim DAC's unit current.
A part whose offset needs a code far from mid-scale is trimmed with a step that is too large or too small, and the error at VREF grows with the distance from code 32.
The mismatch-free part ends near code 32, so the startup and powerup rows did not see it.

Cause
-----

The ready bench at slow_cold, rerun with the DAC nodes and the current of one reference diode finger saved, showed three slow phases.
The core ran from about 0.5 ms, but NG, the gate of the PTAT share, is charged by the 1.5 nA PTAT copy alone and took until about 2.0 ms to reach 1.476 V.
The VU helper's sense compares the unit current with a PTAT sense on NG, so K fell only after that, from 2.1 to 2.7 ms.
The helper was a PMOS follower from K, and K cannot fall below E, about 0.6 V, so the helper stalled near 1.70 V, 80 mV above the final VU of 1.625 V, and the reference diode alone covered the rest with a time constant of about 0.32 ms.
At READY (3.73 ms) the reference current was 23% below its final value, and it came within 1% only at about 4.8 ms.

Fix
---

An NG slew helper, a small VG copy through a switch, charges NG until an NG sense on E, as MNQ, outruns a 32-device VG copy, and then turns off.
It adds about 0.8 nA into E, which raises NG by about 7 mV and the DAC step by about 0.4% at slow_cold.
The VU helper is now an NMOS switch from VU into a long NMOS whose gate is NG, driven by an inverter from K whose long NMOS puts its trip about a VSG below VBAT.
It pulls VU with full swing once NG is up and not before, so it no longer stalls, and it cannot act during the battery ramp, where K lags VBAT.
A first cut without the NG limit fired during the ramp at fast_hot and left VU far below its final value while the reference was still absent.

The ready bench now prints dac_ready_pct, the reference diode's current at READY against its value 6 ms after the ramp, at both step limits, and the row ready_dac holds it to 1%.

Results
-------

Ready bench, mismatch-free, `signoff sim ... ready` on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, reference current at READY
     - After
   * - slow_cold
     - 23% below (rerun by hand)
     - 0.04%
   * - typical
     - not measured
     - 0.43%
   * - fast_hot
     - not measured
     - 2.6% above

At fast_hot the core itself starts with VREF 73% high and a PTAT copy 54% high at 0.5 ms, and READY comes at 1.65 ms while that overshoot still decays: the PTAT copy is 0.33% and the DAC reference, which follows it with its own time constant, 2.5% above its final value.
The DAC rows at the three corners with two samples each stay met (largest step 217 uV, range 6.36 mV, drift over temperature 1.04%), and the mismatch-free calibrate run at typical ends at 24 uV with 192 nA from VBAT.

Open
----

ready_dac misses at fast_hot, where READY does not wait for the core's start-up overshoot to decay.
