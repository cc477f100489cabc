Design review
=============

The plan of smivref was reviewed before any circuit was designed, and its
faults were fixed in the architecture before the leaf cells were drawn. A
second reading of the fixed plan against the specification added the cases
in the second table, and the third holds what a review of the first
landed circuit found, with the design failures met while fixing it. The tables keep each finding with the case that shows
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
     - ``signoff/smivref_core.toml`` and its fault ``pnp_q2_as_dummy``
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
     - The OTA runs at about 18 nA a side, and the budget takes the noise at
       4 sigma from .noise.
     - ``decision_noise``

Findings on the first landed circuit
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The comparator's self-reset raced its output latch
     - typical, sample 1. The MSB decision with OUT 307 mV above CREF was lost, DEC never rose, RDY did, and the search ended at code 32 against a zero near 17.
     - serious
     - Capture latches set from the latch outputs and locked once one is set, RDY a delayed copy of the captured flag, the latch reset only when its strobe falls with CLK.
     - ``decision_wrong``, ``comparator_handshake`` and ``calibrate_handshake``
   * - CREF was not a quiet reference
     - CREF rose 16 to 88 mV in each integration, from OUT through the comparator's input tail and from leakage OUT and CREF do not share.
     - serious
     - An offset-storing preamplifier isolates OUT and CREF from the latch, and CREF carries dummies of the OTA output drains and the clamp gates on OUT.
     - ``decision_wrong``
   * - The DAC's step and range rows contradicted each other
     - 64 codes of at most 0.25 mV cannot reach 8 mV.
     - moderate
     - OTA offset at most 1.5 mV sigma, range at least 6 mV.
     - ``ota_offset_sigma``, ``dac_range``
   * - The DAC's own mismatch was missing from the quantization
     - The mid-scale carry step had a sigma of about 0.32 LSB.
     - serious
     - 64 unit fingers of W 20 L 20.
     - ``dac_largest_step`` over 16 samples
   * - The comparator's threshold was over budget
     - 2.4 mV sigma over an integration gain of about 60 is 160 uV at 4 sigma.
     - serious
     - Output offset storage during equalize, the preamplifier biased only while HOLD is high.
     - ``decision_wrong``
   * - READY came late
     - 9.6, 14.8 and 6.1 ms after VBAT crossed 2.4 V.
     - serious
     - A smaller delay capacitor and a delay line without feedback, and a tail limiter whose gate settles before READY.
     - ``ready_time``, ``ready_step``, ``ready_settled``
   * - The core could stay in its high-current state
     - Over 12 ms at fast_hot.
     - serious
     - The OTA tail is limited in the trim DAC.
     - ``recovery``
   * - The tempco bench changed state between points
     - A DC temperature sweep after a trim at 37 C fell into the high-current state or below 1 V.
     - serious
     - Each temperature is its own run from the corner's header, with the trimmed gate voltage held at the start and a check that the core runs.
     - ``tempco``
   * - The start-up row read its own final VREF
     - A start-up that calibrated wrongly still passed.
     - serious
     - The startup bench is judged against a calibrate run of the same corner and fails when READY or DONE does not rise.
     - ``startup_time``
   * - The project failed in a path with a capital letter
     - ngspice lowercased the d_cosim path and every calibrate run ran without logic.
     - serious
     - The logic image is copied into the run folder and named by a relative path.
     - ``tests/test_cosim_path.py``
   * - CI took 39 to 42 minutes
     - 48 calibrate samples of two runs each.
     - moderate
     - The mismatch-free calibration runs only at typical, and the clock train is counted so that the run after DONE takes long steps.
     - The time of the last whole run, in the README
   * - The latch kept a memory of its last decision
     - typical, sample 14 in the decision bench. Two strobes at +100 uV after a decision with ON low were lost with 134 mV at the latch inputs.
     - serious
     - The latch's internal nodes are reset to VBAT with its outputs.
     - ``decision_wrong``
   * - The core could stay in a dead state of 5 nA
     - slow_cold samples 9 and 14, calibrate bench. VREF at 0.56 V, the OTA pair without gate drive and SNS still high, because the sense copy of a dead core only just exceeds the leakage that pulls SNS down, so the start-up cell did not act and the residual offset was 52 to 55 mV.
     - serious
     - The start-up cell reads the core at the emitters: a PMOS pair on A and B pulls SNS low while A sits more than about half of Vt ln 8 above B, which holds from a dead core to the running one. The operating point hint names the start-up cell's nodes.
     - ``startup_dead_core``, which lets the core go from the dead state at every corner, and ``offset_residual`` at slow_cold
   * - READY rose below the supply range
     - Typical, slow-ramp case of the powerup bench. With the core started at 1.5 V, READY rose with VBAT at 1.92 V and the part calibrated to 1.168 V. The calibrate bench at fixed supplies ends at a wrong code at 2.1 V at every corner and at 2.15 V at fast_hot.
     - serious
     - READY also needs VBAT above VREF plus the VSG of a weak PMOS stack, whose sink has its gate on E8 so that the trip stays near 2.3 V at every corner. READY falls while VBAT is below the trip and rises again once VBAT is back.
     - ``supply_trip_rise``, ``supply_trip_fall`` and their mismatch rows (supply bench), and the powerup rows
   * - Calibrate runs failed on the co-simulation's time reversal message
     - typical sample 11 and eight samples at slow_cold and fast_hot. The runs had ended with every figure, and the logic was 1.3 to 20 ps ahead of ngspice.
     - moderate
     - The benches read the lead of the logic from the message and fail a run only beyond 1 ns, well below the 20 ns handshake margin.
     - ``tests/test_calibrate.py``, ``calibrate.cosim_lead_ps``
   * - The latch reset kicked the stored offset
     - slow_cold sample 12, calibrate bench. The latch reset at the CLK fall lifted the released latch inputs 0.95 V above VBAT, and the bit-4 strobe decided low with OUT 754 mV above CREF (code 48, 3.8 mV).
     - serious
     - The latch resets when EQ rises, while its inputs are still held.
     - ``offset_residual``
   * - The replica gate started a calibration 0.43 V off
     - slow_cold sample 12, calibrate bench. VGR floated while HOLD was low and was still 0.27 V high at the MSB strobe, which kept the MSB (code 32, 366 uV).
     - serious
     - VGR is tied to VG while HOLD is low, with the replica diode's drain opened, so it starts from the held level.
     - ``offset_residual``
   * - A plain Newton start overflowed a DAC resistor model
     - slow_cold sample 1, calibrate bench. The operating point reached gmin stepping through an overflow error, and the bench failed the run.
     - moderate
     - Starting the operating point with gmin stepping (noopiter) was tried and withdrawn, because at fast_hot and in other runs of CI gmin and source stepping then failed and the transient started from a wrong point. Each sample's search now starts from the mismatch-free operating point of its corner. In an operating point scan of the 48 samples of the three corners, made before the DAC helpers, it converged for every sample without gmin stepping and gave the point of the general hint within 10 uV wherever that had converged, and slow_cold samples 9 and 14, which the general hint left in the state of 5 nA, started in the running state.
     - ``offset_residual``, ``tests/test_calibrate.py``
   * - The trim step still settles when READY rises
     - slow_cold sample 10, startup bench by hand. A calibration on READY ended 0.39% above the calibration of the settled part. The DAC reference was 23% low at READY in the ready bench at slow_cold.
     - serious
     - An NG slew helper and a full-swing VU helper that waits for NG bring the reference within 0.04% at READY at slow_cold. At fast_hot it still follows the core's start-up overshoot, 2.6% at READY.
     - ``ready_dac``, open at fast_hot
   * - The operating point search ended off the running state at slow transistors, 4.2 V and 0 C
     - slow_cold_4v2, loop, decision and calibrate benches of the crossings. Gmin and source stepping failed, and the 10 us fallback transient ended with VREF at 0.5 V and READY low, or with OUT at VBAT in the decision bench. A transient leaves that point within 50 us.
     - moderate
     - The loop bench then takes its operating points from a 10 ms transient, the decision bench repeats them from a fresh circuit with a plain Newton start, and the calibrate bench repeats its run from a hint of the slow part at 0 C. A state that READY accepts stays as found.
     - The crossings, see the note on the operating point at slow transistors, 4.2 V and 0 C
   * - A capture latch set on the common droop of the latch
     - slow_cold sample 13, calibrate bench, before the DAC helpers, and fast_hot sample 16 of the merged circuit. With both latch inputs above VBAT, OP drooped past its inverter while ON fell, D0 set first, and the bit-3 decision was low with OUT 88 mV above CREF (code 40, 629 uV).
     - serious
     - A capture latch that sets only while the other latch output is still above its inverter fixed this case and fast_hot sample 16 (478 uV, both latches set), but ended slow_cold sample 3 at 1479 uV in the whole run, so it was withdrawn. Not fixed.
     - Open, see the note on the capture on the common droop
   * - A capture latch decided on the common droop of the latch outputs
     - slow_cold sample 13, bit-3 strobe with OUT 88 mV above CREF, decided low with YP at 2.99 V on a 2.4 V battery, and fast_hot sample 16, both capture latches set at the bit-2 strobe (478 uV). The latch inputs were reset to VBAT and the preamplifier's free output rose to VBAT, so both latch input devices were fully on.
     - serious
     - The latch inputs are reset to VR, about 0.1 V above an NMOS threshold, and a PMOS clamp pair across the preamplifier's outputs keeps its free output below VBAT. STR also falls slowly after EQ, so the latch resets once its inputs are held. Mismatch-free, the latch inputs stay between 0.55 and 1.83 V over the decision bench's strobes.
     - ``latch_input_margin``, see the note on latch inputs inside the rails and a delayed capture
   * - No output threshold told a settled latch from the droop
     - slow_cold, 2.4 V and 0 C. A static gate on VBAT switches between about 0.9 and 1.3 V, the window the common droop passes through. A capture qualified by the other output's level ended slow_cold sample 3 at 1479 uV and was withdrawn.
     - serious
     - The capture latches are enabled by CAPEN, a delay of 1.0 to 1.6 us from STROBE made by a 50 fF capacitor discharged by a copy of the replica current to a PMOS threshold below VBAT, 5.6 to 10 times the slowest resolution at 100 uV.
     - ``capture_after_resolution``
   * - The decision bench did not meet the strobes that a search meets
     - fast_hot sample 16 decided wrong in the calibrate bench, while the decision bench with the same comparator gave no wrong decision, because it strobed 6 mV only once of each sign, after its 100 uV strobes, where a search meets a run of large residuals of one sign first.
     - serious
     - The decision bench strobes the residuals of a +6 mV part (6, 2.8, 1.2 and 0.4 mV) and of a -6 mV part before +100 uV twice and -100 uV twice, at step limits of 2 and 0.2 us, and holds only what a decision passes through, so a run takes about 90 s.
     - ``decision_wrong``, see the note on the cost of the decision bench
   * - Both capture latches set without input during the capture delay
     - fast_hot sample 3, decision bench, 0.2 us limit, strobe at -1.2 mV. With OP falling the right way, both capture latches went high in one step of 0.6 ns, 66 ns after STROBE, so DEC was wrong. They were cleared only while STROBE was low and were left bistable without input through the 1 us delay.
     - serious
     - The capture latches are cleared by CEB, the inverted capture enable, so they are held cleared until CAPEN rises.
     - ``decision_wrong`` at fast_hot, see the note on capture latches set together without input
   * - Benches shared results through a cache
     - The typical samples read the mismatch-free calibration from a run under ``build/shared``, found by a digest of the deck and guarded by a lock, and the startup, line and tempco benches read their reference or trim code from the calibrate bench's runs.
     - serious
     - Each bench simulates what it needs in its own command. A DC trim search of the analog top (VG held at its closed-loop value, OUT held at VGR, one operating point a bit decided as the register decides, VREF read in closed loop at the final code) gives the trimmed code and VREF in about 10 s, with the code of the transient calibration and VREF within 10 uV of it at typical, slow_cold and fast_hot. A sample's starting point is an operating point of the mismatch-free part in the sample's own command.
     - ``vref_error_trimmed``, ``startup_time``, ``line_regulation``, ``tempco``, ``tests/test_trim.py``
   * - A wrong decision passed CI when the search still ended inside the residual row
     - fast_hot sample 16, 478 uV after a wrong bit-2 decision.
     - serious
     - The calibrate bench reads OUT minus CREF just before each strobe and DEC at RDY, and counts every decision against the sign of that difference beyond 6 mV, the 100 uV threshold budget times the integration gain. A calibration with other than six decisions fails the run.
     - ``decision_misses`` at every corner and sample, ``tests/test_calibrate.py``
   * - The calibrate bench gave no value at slow transistors, 4.2 V and 0 C
     - slow_cold_4v2 of the crossings. The operating point from the general hint had READY low and VREF at 2.69 V, and READY rose after the bench's last clock. The trim search's closed loop found VREF at 0.79 V and 14.4 uA there.
     - moderate
     - Both start again from the node voltages at the end of a 6 ms battery ramp of the analog top at mid-scale when READY is low at their operating point. The calibration then ends at code 32 with 70 uV, and the trim search at code 32 with the same VREF, 1.2328 V.
     - The crossings, see the note on the start from a battery ramp
   * - A command bench ran its four power-up cases one after another and hit signoff's time-out
     - Typical. The slow ramp took 20 minutes and START on READY 9 minutes, and the run was stopped at 30 minutes during the reset case.
     - serious
     - Each case is its own bench, judged against a DC trim search of the corner in its own command. Clock trains are counted so that they end soon after DONE, the slow ramp's clock starts at 14 ms, shortly before VBAT passes READY's supply trip, and its run ends 3 ms after the ramp. The slow ramp takes 290 s on one core, START on READY 324 s.
     - ``powerup_slow_ramp``, ``powerup_start_on_ready``, ``powerup_reset_held``, ``powerup_no_vdig``
   * - The core overshot into its high-current state after the battery ramp
     - fast_hot, ready bench. The injector, a copy of the start-up bias that grows with VBAT, moved VG 256 mV past its running level before the sense copy saw the core start, VREF peaked at 2.40 V, and at READY (1.66 ms) the DAC reference was still 2.3% high, 3.0% at fast_hot_2v4 and 1.3% at fast_slow_passives.
     - serious
     - A rate limiter lets the injector move VG only while VG leads a copy of the mirror's own stack by less than about 50 mV. Ready bench on the schematic (2026-12-24): DAC reference at READY 0.34, 0.03 and 0.10% from its settled value at typical, slow_cold and fast_hot, peak VREF 1.57, 1.38 and 1.31 V, READY 2.83, 4.09 and 2.19 ms.
     - ``ready_dac``, ``ready_peak``, see the note on the start-up overshoot
   * - No run judged a calibration on READY far from mid-scale
     - startup bench. It ran the mismatch-free part, which ends near code 32, and started the clock 3.8 ms after the ramp, so a DAC step still settling at READY changed almost nothing.
     - serious
     - The startup bench runs a second ramp of one fixed mismatch sample (seed 63, 18 to 19 codes from mid-scale), with CLK from the ramp so that the calibration begins on READY, judged against its own trim search. With the delayed capture it ended 79 uV from zero at slow_cold and 167 uV at fast_hot (2026-12-24).
     - ``startup_far_time``, ``startup_far_offset``, ``startup_far_code``, see the note on the far sample of the start-up run
   * - The supply bench gave no value at slow transistors, 4.2 V and 0 C
     - slow_cold_4v2 of the crossings. The operating point search ended with VREF at 2.69 V and READY low, so READY was low before the slow fall and both trips read 0 V.
     - moderate
     - The supply bench starts from a 100 us battery ramp from an all-zero state and holds the supply before the slow fall; READY falls at 2.302 V and rises at 2.332 V at slow_cold_4v2.
     - ``supply_trip_rise``, ``supply_trip_fall`` and the crossings, see the note on the supply bench from a battery ramp
   * - A capture latch could hold a decision against the resolved latch
     - fast_hot samples 13 and 14 and slow_cold sample 12 in the calibrate bench. At the MSB strobe with OUT 502 mV above CREF, the StrongARM latch resolved right, and within one solver step of about 9 ns after CAPEN both capture latches set; at the 10 us limit D1 fell back and DEC stayed low (1637 uV of residual offset), at 0.2 us both stayed set. With one latch set, CAPTB turned off the other's set path, so the wrong capture held itself.
     - serious
     - Each capture latch's output gate also clears it while the other StrongARM output's inverter is high (MA013, MA014, MA113, MA114), so a capture against the resolved latch is no state of the circuit. The deck of fast_hot sample 14 then decided its strobes right at both step limits, and the calibrate bench over 16 samples at fast_hot missed only sample 7, a different failure (next row).
     - ``decision_misses``, see the note on the capture latch set against the resolved latch
   * - A half-resolved latch flipped in one solver step
     - fast_hot sample 7 in the calibrate bench, bit-1 strobe with OUT 10.6 mV above CREF. The tail of W 0.42 and L 20 let ON fall for 170 ns; at the 10 us limit one step of 8 ns took the latch from ON at 1.67 V and OP at 4.20 V to its other state, and DEC was wrong.
     - serious
     - A tail of L 4 resolved the strobe in about 70 ns and removed every decision miss of the calibrate bench over 48 samples (2026-12-24), but the whole run on a clean clone then lost 100 uV decisions at slow_cold at the 2 us limit in five parts, so the tail is back at L 20. Not fixed after three attempts.
     - Open, ``decision_misses`` in signoff/pending, see the note on the half-resolved latch flipped in one solver step
   * - The supply trip spread past its row with mismatch
     - Clean-clone run, supply bench: READY fell at 2.379 V at fast_hot sample 16 and rose at 2.384 V at slow_cold sample 16. Rerun by hand: VREF 12.5 mV high and the sink's current 57% high, which the stack on VREF turned into about 70 mV; the single W 0.42 L 1 sink has 12.7 mV of threshold sigma.
     - serious
     - The sink is nine W 0.42 L 1 devices, three in series each three wide, the W/L of one on nine times its area, and the stack on VREF is six devices instead of seven. Supply bench over 16 samples on the schematic (2026-12-24): rising trip 2.295 to 2.336 V at slow_cold, falling trip 2.253 to 2.299 V at fast_hot; supply current 195.9 nA at typical.
     - ``supply_trip_rise_mismatch``, ``supply_trip_fall_mismatch``, see the note on the supply trip spread by the sink's mismatch
   * - The supply bench left the rails at the core's start
     - Clean-clone run, slow_cold sample 6: gear stepped 1.3 us across the 2 ns fall of DEAD, VREF went to -9.4 V and then sat 0.95 V above VBAT, so READY was low at 6 ms and the bench gave no trips.
     - moderate
     - The supply deck sets trtol=1; the same deck then passed the edge with VREF and E8 smooth, as it did with reltol=1e-4. The deck also reads both trips as 0 V when VREF leaves the rails by more than 0.3 V.
     - ``supply_trip_rise_mismatch``, ``supply_trip_fall_mismatch``, see the note on the supply bench that lost its solution
   * - The calibrate bench counted one clock too few
     - 7.69 clocks from START to DONE. Icarus took the input bridge's unknown band as a second edge.
     - moderate
     - One bridge threshold, half VDIG. 8.69 clocks at typical (2026-12-25).
     - ``calibration_clocks``
