READY below the supply range
============================

Failure
-------

With the dead-core detector in the start-up cell, the slow-ramp case of the powerup bench at typical started the core at 10.1 ms, with VBAT at about 1.5 V.
READY rose at 12.8 ms with VBAT at 1.92 V, the logic took the START edge kept since 4 ms, and the part was calibrated there.
VREF ended at 1.168 V against 1.230 V, and the three powerup rows, which compare against this part, failed.
Nothing in the start-up cell looked at VBAT, so READY only meant that the core ran and its delay had passed.

Cause
-----

The calibrate bench was run with the mismatch-free part at fixed supplies below the range, each corner with its own process and temperature.
The table gives VREF after calibration and the code, against 1.2318, 1.2298 and 1.2271 V at code 32 at the corners' own supplies.

.. list-table::
   :header-rows: 1

   * - VBAT
     - slow_cold
     - typical
     - fast_hot
   * - 2.25 V
     - 1.2318 V, 32
     - 1.2298 V, 32
     - 1.2271 V, 32
   * - 2.2 V
     - 1.2318 V, 32
     - 1.2298 V, 32
     - 1.2271 V, 32
   * - 2.15 V
     - 1.2318 V, 32
     - 1.2298 V, 32
     - 1.1774 V, 52
   * - 2.1 V
     - 1.1925 V, 48
     - 1.2200 V, 36
     - 1.1876 V, 48
   * - 2.0 V
     - 1.2296 V, 33
     - 1.2201 V, 36
     - 1.2267 V, 32
   * - 1.9 V
     - 1.2046 V, 44
     - 1.2198 V, 36
     - 1.1460 V, 63
   * - 1.8 V
     - 1.1907 V, 50
     - 1.2366 V, 27
     - 1.2293 V, 18

The lowest supply from which every higher one ends at its own code is 2.15 V at slow_cold and typical and 2.2 V at fast_hot.
Below it the result jumps from run to run rather than drifting, so a run that happens to end right at 2.0 V does not make 2.0 V usable.
At typical the wrong runs stay within 1% of VREF but leave 0.81 mV between the OTA inputs, above the 0.5 mV of the residual offset row.
Before the trim, VREF at 1.8 V lay within 0.4% of its value at the corner's own supply at slow_cold and typical, and 2.2% low at fast_hot, so the core still runs where the calibration no longer does.

In the slow_cold runs at 2.1 and 2.2 V the trial codes and the OTA load nodes agreed strobe for strobe, and the DAC step on DP and DN was 3.5% smaller at 2.1 V.
The comparator then returned DEC high at the fifth strobe of the 2.1 V run and low in the 2.2 V run, with OUT 49 and 52 mV above CREF, and the searches parted there.
The comparator runs from VBAT, with its latch inputs reset to VBAT and its preamplifier on the VG level, so its margins shrink with VBAT at every corner.
The limit does not follow process or temperature, which rules out a trip tied to a single threshold voltage.

Fix
---

The start-up cell holds READY low while VBAT is below VREF plus the VSG of a weak PMOS stack.
Seven PMOS of W 0.42 and L 20 in series with their gates on VREF (M78 to M84) source into SUPPLY, and an NMOS of W 0.42 and L 1 with its gate on E8 (M53) sinks from it.
The sink runs in weak inversion on a VBE, so its current grows from ss and 0 C to ff and 70 C about as fast as the VSG of the stack falls, and the trip stays near 2.3 V.
While UNDER is high a further sink of W 0.42 and L 6 (M54 and M60, through M55) adds about a sixth to the sink current, which gives the trip some hysteresis.
SUPPLY gates the first READY inverter as a NAND with DLY: M58 in series with M18, and M59 pulling NDLY high.
READY therefore falls as soon as VBAT drops below the trip and rises again as soon as VBAT is back, while the delay that follows the core's start is kept.
The only new loads on the core are gates, on VREF and E8.

Three first cuts failed.

.. list-table::
   :header-rows: 1

   * - Cut
     - Result
   * - Sink on a copy of the core current (from DIODE)
     - The trip spread over 150 mV between slow_cold and fast_hot at a low current density and still over 110 mV at the mirror's own density, as the VSG of the stack does, which does not fit between 2.2 and 2.4 V.
   * - Sink with its gate on A
     - The trip stayed within 50 mV, but slow_cold sample 12 of the calibrate bench ended 3.0 mV off at code 15, while the same sample with the former start-up cell and with the sink's gate on E8 ended at 67 and 66 uV. A is the OTA input that the input short switches, and SUPPLY moved by 7 mV during that calibration.
   * - UNDER restarting the delay (DLY to VSS)
     - At slow_cold on the 100 us ramp VREF overshot to 1.76 V after the start, so VBAT - VREF stayed below the trip until about 2.3 ms, the delay only began then, and READY came 5.54 ms after VBAT crossed 2.4 V. The ready bench at typical also moved READY by 0.28 ms between its two step limits.

A sink of W 0.84 and L 2 at the same W/L spread the rising trip again, to 2.24 V at fast_hot and 2.32 V at slow_cold, so the short device stays.

Trip
----

The supply bench holds the analog top at 2.6 V, ramps VBAT down to 2.0 V and back at 0.06 V/ms, and reads VBAT where READY crosses half of VBAT.
Both trips include the lag of SUPPLY at this rate as well as the hysteresis.
The rows ``supply_trip_rise`` and ``supply_trip_fall`` hold both between 2.2 and 2.37 V, so that a part calibrates only where the calibration is right and READY still rises at 2.4 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - READY falls at
     - READY rises at
   * - typical
     - 2.293 V
     - 2.316 V
   * - slow_cold
     - 2.302 V
     - 2.332 V
   * - fast_hot
     - 2.297 V
     - 2.317 V

At the crossings of the specification's ranges READY fell at 2.297, 2.300 and 2.300 V and rose at 2.317, 2.329 and 2.319 V at fast_hot_2v4, slow_fast_passives and fast_slow_passives.
At slow_cold_4v2 the trips were 2.307 and 2.335 V, but READY was low at 1 ms and the bench failed its check, because the operating point search at ss, 0 C and 4.2 V fails gmin and source stepping, as the calibrate bench's did at that supply before the supply condition.
Over four mismatch samples READY fell at 2.289 to 2.332 V and rose at 2.323 to 2.353 V at slow_cold, and fell at 2.280 to 2.338 V and rose at 2.302 to 2.351 V at fast_hot, a sigma of 13 to 23 mV, more than the sink's own mismatch accounts for. With 16 samples the rising trip at slow_cold may reach the 2.37 V of its row, which has not been run.
The 16-sample rows later missed, at 2.384 and 2.379 V; the note on the supply trip spread by the sink's mismatch gives the cause and the fix.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the supply condition
     - After
   * - READY after 2.4 V, startup bench, typical / slow_cold / fast_hot
     - 2.40 / 3.56 / 1.59 ms
     - 2.42 / 3.63 / 1.63 ms
   * - READY after 2.4 V, ready bench, and its change between step limits
     - 2.41 ms at typical
     - 2.44 / 3.62 / 1.62 ms, at most 25 us
   * - VREF at READY against its settled value, ready bench
     - 0.09% at typical
     - 0.12 / 0.06 / 0.39%
   * - Recovery, larger of the pull and the dip, and the dip alone
     - 1.73 ms at typical
     - 1.84 / 1.96 / 3.27 ms, the dip 0.08 / 0 / 0.10 ms
   * - Loop phase margin
     - 88.5 / 88.0 / 88.9 deg
     - 88.8 / 88.3 / 89.2 deg
   * - Powerup bench at typical, slow ramp: VREF after its calibration
     - 1.168 V
     - 1.23005 V, equal to the calibrate bench at 3.0 V
   * - Powerup bench at typical, START on READY against the slow ramp
     - failed
     - 0.000%
   * - VBAT current at typical, calibrate bench
     - 191.6 nA
     - 193.3 nA

On the 2.0 V dip of the recovery bench, 100 us long with 1 us edges, READY at slow_cold fell 37 us into the dip and rose again 22 us after VBAT had returned, while VREF stayed within 1% throughout.
