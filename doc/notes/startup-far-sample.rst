Far sample of the start-up run
==============================

Failure
-------

The startup bench ran only the mismatch-free part, which ends near code 32, and its clock began 3.8 ms after the ramp with START at 4 ms.
A DAC step that is still settling at READY moves the result in proportion to the distance of the code from mid-scale, so that run could not show it.
The trim DAC reference was 2.3% high at READY at fast_hot, the open row ready_dac, and nothing judged what that did to a part trimmed far from mid-scale.

Bench
-----

CLK now runs from 20 us, just after the reset, with START at 30 us, so the logic keeps the START edge and begins on the first clock that sees READY.
The bench runs two ramps side by side: the mismatch-free part and one fixed mismatch sample, seed 63, whose header has the mismatch switch on.
Each is judged against the trimmed VREF of its own part from a DC trim search in the same command, and the sample also on its residual offset, V(B) minus V(A) at 21 ms, and on the distance of its code from mid-scale.
The bench fails if READY or DONE does not rise in either ramp, or if DONE comes before READY.

Choice of the sample
--------------------

At mid-scale the loop holds the OTA inputs apart by the OTA's own offset, so an operating point of the calibrate deck with the mismatch switch on gives each seed's offset in about 6 s.
Over seeds 1 to 73 at typical, V(A) minus V(B) lay between -3.21 and +4.08 mV, and seed 63 gave the largest, +4.08 mV, about 20 steps of the DAC.
Its start-up runs then calibrated it to these codes, against the codes of its trim search.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Code of the trim search
     - 13
     - 13
     - 14
   * - Code after the ramp's calibration
     - 13
     - 16
     - 32
   * - Residual offset after DONE
     - 3 uV
     - 711 uV
     - 3896 uV
   * - Settling to within 1% of the trimmed VREF
     - 3.79 ms
     - 5.51 ms
     - not settled at 21 ms (1.1812 V against 1.2268 V)
   * - READY after VBAT crosses 2.4 V
     - 2.89 ms
     - 4.25 ms
     - 2.29 ms

The mismatch-free part ended at code 32, at the VREF of its trim search, with READY at 2.82, 4.09 and 2.20 ms and within 1% at 3.35, 4.60 and 2.72 ms.

Wrong decisions of the far sample
---------------------------------

The slow_cold and fast_hot ramps of the sample were rerun to 5 ms with OUT, CREF, DEC, RDY, STROBE and the DAC lines saved.
At both corners the DAC reference was settled at READY (within 0.1% of its value at DONE), and the searches went wrong at a strobe whose OUT lay hundreds of mV above CREF, where DEC must be high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Strobe
     - OUT minus CREF
     - DEC
     - Result
   * - fast_hot
     - MSB, 2.431 ms
     - +602 mV
     - low
     - the MSB was kept, every later strobe had OUT 584 to 625 mV above CREF and cleared its bit, and the search ended at code 32
   * - slow_cold
     - bit 4, 4.445 ms
     - +125 mV
     - low
     - bit 4 was kept against a correct MSB decision at +845 mV, and the search ended at code 16

These are the comparator's decisions on a large input, the capture on the common droop of the latch outputs that the pending list names, and not the start-up: a part far from mid-scale brings the first strobes hundreds of mV from CREF, while the mismatch-free part starts near its own code.
The rows startup_far_offset and startup_far_time stay open at slow_cold and fast_hot until the capture is fixed.
The row startup_far_code reads the distance of the trim search's code, 19, 19 and 18 codes, so it checks the choice of the sample and not its calibration.

Result with the delayed capture
-------------------------------

With the comparator whose capture latches wait for CAPEN (see the note on latch inputs inside the rails and a delayed capture), the same sample was rerun by ``signoff sim signoff/smivref.toml startup --corner CORNER`` on the schematic (2026-12-24).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
   * - Code of the trim search
     - 13
     - 14
   * - Code after the ramp's calibration
     - 13
     - 13
   * - Residual offset after DONE
     - 79 uV
     - 167 uV
   * - Settling to within 1% of the trimmed VREF
     - 5.09 ms
     - 3.18 ms
   * - READY after VBAT crosses 2.4 V
     - 4.09 ms
     - 2.39 ms

Both far rows are met there; the run took 424 s at slow_cold and 257 s at fast_hot with its two ramps on two cores.
