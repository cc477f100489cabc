smivref datasheet
=================

smivref is a 1.22 V bandgap reference for implantable chips in SKY130. Two
substrate PNPs in a 1:8 ratio and a moderate-inversion PMOS mirror form a
PTAT core. An OTA holds the emitter of the single PNP and the top of the PTAT
resistor at one voltage, so the branch current is VT ln 8 / R1, and the
output is the base-emitter voltage of the single PNP plus 11.5 times the
PTAT drop. The OTA offset is trimmed once after start-up by a 6-bit current
DAC on its load, set by a successive-approximation search that runs on the
chip's logic rail.

Figures in this sheet are from simulation in ngspice with the kit's models,
at the corners named, with the PNP array, the resistor array and the OTA input
pair extracted from their layouts and every other cell from its schematic.
The tables in the README give the runs of the present design, and the curves
below are from an earlier schematic run, as their captions say.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VBAT
     - supply
     - 2.4 to 4.2 V
     - battery
   * - VSS
     - ground
     -
     -
   * - VDIG
     - supply
     - 1.62 to 1.98 V
     - logic rail of the calibration logic and level shifters
   * - VREF
     - output
     - analog
     - reference, unbuffered
   * - CLK
     - input
     - VDIG
     - 32.768 kHz, running from START until DONE
   * - RST_N
     - input
     - VDIG
     - asynchronous reset of the calibration logic, active low
   * - START
     - input
     - VDIG
     - a rising edge requests calibration; an edge before READY is kept
   * - READY
     - output
     - VDIG
     - the core runs, its loop has settled and VBAT is above the supply condition
   * - DONE
     - output
     - VDIG
     - the trim code is loaded and the loop is closed
   * - TRIM[5:0]
     - output
     - VDIG
     - trim code read-back

Operation
---------

After VBAT rises, the start-up cell pulls the mirror gate down until a copy
of the core current is sensed. READY rises once a delay capacitor has charged
from a copy of the core current, which covers the settling of the trim DAC's
reference. READY also needs VBAT above VREF plus the VSG of a weak PMOS
stack, a trip of about 2.3 V at every corner, below which the calibration is
not reliable. If VBAT falls below the trip, READY falls, and it rises again
once VBAT is back above it. In the startup bench READY rose 9.6, 14.8 and 6.1 ms after a
100 us ramp at typical, slow_cold and fast_hot. A rising
edge on START, before or after READY, starts calibration on the first CLK
edge at which READY is seen. On the next edge the mirror gate is held on a
10 pF capacitor, the OTA inputs are shorted, and the trial code 100000 is
applied. Each CLK rising edge then strobes the comparator, whose ready output
stores the decided bit and applies the next trial code while the OTA output
and its reference node are equalized. The OTA output integrates its residual
current while CLK is low. After the sixth decision the short is released,
the gate is reconnected and DONE rises, within 8 clocks of the sampled START
edge. CLK can then stop. VREF settles within about 2.5 ms of DONE.

The register resets to mid-scale, and every control line to the analog
blocks is low in normal operation. With VDIG absent or RST_N held low, the
reference runs at mid-scale code, untrimmed.

Load
----

VREF has an output resistance of about 19 Mohm and must drive only a MOS gate
and up to 2 pF, with under 50 pA of DC load. 1 nA of load moves VREF by
about 1.6%.

Characteristics
---------------

The table gives the figures of the bench runs made with ``signoff sim`` on this design just before its last whole CI run, with the core extracted as described above. Supply current is taken with CLK stopped, 2.5 ms after DONE.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typical
     - slow_cold
     - fast_hot
   * - VREF, calibrated
     - mismatch-free part
     - 1.2298 V
     - 1.2318 V
     - 1.2273 V
   * - Supply current
     - CLK stopped
     - 189 nA
     - 146 nA
     - 251 nA
   * - Calibration time
     - clocks from START to DONE
     - 7.7
     - 7.7
     - 7.7
   * - Start-up time
     - VBAT ramp of 100 us, START at 3.8 ms, to within 1% of the calibrated VREF
     - 4.26 ms
     - 4.26 ms
     - 4.26 ms
   * - Line regulation
     - 2.4 to 4.2 V, worst of 0 and 70 C
     - 0.045%
     - 0.052%
     - 0.039%
   * - Temperature coefficient
     - box method, 0 to 70 C, 3.0 V
     - 20.3 ppm/C
     - 24.0 ppm/C
     - 16.6 ppm/C
   * - Loop phase margin
     - VREF on 2 pF
     - 88.5 deg at 579 Hz
     - 88.0 deg at 515 Hz
     - 88.9 deg at 652 Hz
   * - Trim step at the OTA input
     - block bench of the DAC
     - 204.0 uV
     - 204.4 uV
     - 204.2 uV
   * - Output noise
     - 0.1 to 10 Hz, estimate from .noise
     - 424 uV rms
     -
     -

Over 16 mismatch samples at typical, 15 calibrations end within -0.79% to +0.42% of the mismatch-free VREF, and one stops on a time reversal of the co-simulated logic, so the trimmed accuracy is not yet shown for every sample. At slow_cold two of 16 samples end in a state of 5 nA that the start-up cell does not leave, so the residual offset is open there.

Temperature behaviour
---------------------

The kit's res_xhigh_po loses its temperature coefficient in ngspice. L is
chosen for zero slope in silicon with the kit's tc1 of -2.47e-3/K, so the
simulated curve is tilted where silicon is expected to be flat.

The curves below come from the typical corner of the earlier whole run, from the schematic, with the part trimmed at 37 C to code 31.

.. image:: vref_temperature.png

.. image:: vref_supply.png

.. image:: startup.png
