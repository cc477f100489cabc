Design review
=============

The plan of smivref was reviewed before any circuit was designed, and its
faults were fixed in the architecture before the leaf cells were drawn. A
second reading of the fixed plan against the specification added the cases
in the second table. The tables keep each finding with the case that shows
it, its severity, the fix and the run that covers it. A run named here is a
bench of ``signoff/smivref.toml`` unless it says otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Trial code reached the DAC at the start of integration
     - Typical corner. The OTA load nodes settle with 6 to 20 us against a
       15 us integration, so each decision leaned toward the previous code
       and up to half of the samples ended above 0.5 mV.
     - serious
     - The comparator's ready clocks the register, so a new code settles
       while the output is equalized. The OTA runs at twice the first
       current.
     - ``offset_residual`` at every corner and sample. The calibrate bench
       also prints ``code_settle_pct``.
   * - Comparator compared a 50 fF node with the 10 pF hold node
     - Typical, 3.0 V. The strobe kicked 25 mV onto the OTA output and
       0.1 mV onto VG, always in one direction.
     - serious
     - The OTA output and a matched node CREF are equalized together to the
       replica level VGR and compared with each other.
     - ``offset_residual``
   * - Equalizing to VG moved the held gate, and VREF was read too early
     - Mismatch-free pass at typical. VG moved by 3 mV over the six bits,
       26 mV on VREF, and the loop needs 0.2 to 0.6 ms to settle.
     - serious
     - CH is never connected to the OTA during calibration, and the
       calibrate bench reads its figures 2.5 ms after DONE with CLK stopped.
     - ``vref_error_trimmed`` on 16 samples, and ``drift_uv`` over the last
       0.5 ms of the calibrate bench
   * - Zero-slope VREF lay outside the typical window
     - Typical corner. L = 11 gave 1.193 V and 128 ppm/C.
     - serious
     - L = 11.5 (2, 23 and 23 units), about 1.22 V, flat in silicon and
       about 55 ppm/C in ngspice, with the windows centred on 1.22 V.
     - ``tempco`` and ``vref_typical``
   * - A trimmed part drifted with temperature
     - Typical, a sample with 2 mV of offset. A DAC step that scales with
       absolute temperature gives 116 ppm/C.
     - serious
     - The DAC unit current is held flat over temperature.
     - Tempco over the 16 mismatch samples, listed as pending until the
       corner and mismatch work
   * - Power-up code was full scale and the up shifters had no defined state
     - VBAT at 3.0 V with VDIG absent. All lines low meant code 000000 and
       VREF 6% low, and a latch could come up with the loop open.
     - serious
     - All lines low decode to mid-scale, the register resets to mid-scale,
       and each up shifter is imbalanced so that it powers up low.
     - ``powerup_no_vdig`` and ``powerup_reset_held`` (rows of the powerup bench)
   * - The residual offset budget did not close at slow_cold
     - slow_cold. A 9.2 nA tail and a comparator with 3.2 mV sigma gave
       0.61 mV.
     - serious
     - Twice the OTA current, the comparator gate counted in the node, a
       rounding half step and a step of at most 0.25 mV.
     - ``offset_residual`` at slow_cold
   * - The OTA offset was larger than planned
     - Typical. Loads sized like the pair gave 2.46 mV sigma, so the DAC
       covered only 2.6 sigma.
     - serious
     - NMOS loads in strong inversion, at most 2 mV sigma, and a DAC range
       of at least 4 sigma.
     - ``ota_offset_sigma`` and ``dac_range`` (block benches of the OTA and DAC)
   * - A dead core could be calibrated
     - VBAT ramped over 20 ms with START at 4 ms, when VBAT is at 0.5 V.
     - minor
     - START waits for READY.
     - The slow-ramp case of the powerup bench, whose calibration must finish
   * - CLK stopping in mid-calibration left SW open
     - VG drifts by about 21 mV/ms.
     - minor
     - The datasheet requires CLK from START until DONE, and RST_N restores
       every switch.
     - Logic bench, pending
   * - A loop break at VG was ambiguous
     - VG is shared by the OTA output, CH and the gates.
     - minor
     - Tian's method between the OTA output and the hold switch.
     - ``loop_phase_margin``
   * - Output resistance of about 19 Mohm
     - 1 nA of load moves VREF by 1.6%.
     - minor
     - The datasheet allows under 50 pA of load.
     - Datasheet
   * - The noise goal is out of reach
     - The kit's PNP flicker coefficients alone exceed 20 uVrms.
     - minor
     - None in the core. The stretch row is reported.
     - ``noise_stretch``
   * - The mismatch budget was optimistic
     - Mirror inversion, resistor width and PNP current gain were not all
       counted.
     - minor
     - Budget recounted at 3.5 mV sigma.
     - ``vref_error_trimmed``
   * - CI time was undercounted
     - A startup run clocked for 24 ms would take far longer.
     - minor
     - Calibrate passes of about 3 ms, and CLK only from 3.8 ms to DONE in
       the startup bench.
     - CI time

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The start-up row passed on a core settled in a wrong state
     - slow_cold. VREF sits at 0.5 V, READY stays low and DONE never rises,
       while the settling time is read against the run's own last value.
     - serious
     - The startup bench gives no settling time unless READY and DONE rise,
       and its final VREF is held to the window of every corner.
     - ``startup_time`` and ``startup_vref``
   * - READY allowed calibration before the loop had settled
     - A host raising START on READY stores a code taken at 1.5 times the
       final current, 1.2 mV off at the input.
     - serious
     - READY rises about 2 ms after the core current is sensed, from a
       current-starved delay in the start-up cell.
     - ``powerup_start_on_ready``
   * - A START edge before READY was dropped
     - A host that raises START at power-up and keeps it high never gets a
       calibration, and VREF stays untrimmed.
     - serious
     - An early edge is kept and calibration begins when READY rises.
     - ``startup_time``, where START at 4 ms comes before READY, and the
       slow-ramp case of the powerup bench. Logic bench pending.
   * - No sign-off run covered the drawn core
     - A layout that moves one R2a unit into R2b passes every row on the
       schematics.
     - serious
     - A configuration of kind analog for the three drawn cells, with DRC,
       LVS and the rows of use case 1 on the extracted core.
     - Not built yet, listed in ``signoff/pending``
   * - A fixed half step did not make the search round
     - An offset of 0.12 mV ends at code 31 with 0.245 mV left, so the
       quantization is a whole step.
     - serious
     - The half step follows the calibration state. Each trial level lies
       half a step below the level of the same code after calibration.
     - ``offset_residual`` and ``dac_half_step``
   * - Decision noise of the OTA exceeds its budget
     - Shot noise of the 12 nA input devices over a 15 us integration gives
       64 uV rms at the input, 0.26 mV at 4 sigma, which transient runs
       cannot show.
     - serious
     - Not fixed yet. The offset budget must take the noise at 4 sigma from
       .noise, with a smaller step and comparator offset.
     - Still open, listed in ``signoff/pending``
