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
once VBAT is back above it. In the ready bench READY rose 2.86, 4.09 and 2.19 ms after VBAT
crossed 2.4 V on a 100 us ramp from 0 V, at typical, slow_cold and fast_hot. A rising
edge on START, before or after READY, starts calibration on the first CLK
edge at which READY is seen. On the next edge the mirror gate is held on a
10 pF capacitor, the OTA inputs are shorted, and the trial code 100000 is
applied. Each CLK rising edge then strobes the comparator, whose ready output
stores the decided bit and applies the next trial code while the OTA output
and its reference node are equalized. The OTA output integrates its residual
current while CLK is low. After the sixth decision the short is released,
the gate is reconnected and DONE rises. With READY high, DONE rises on the
eighth CLK rising edge after the edge that samples START, 8 to 9 periods
after START by its phase. CLK can then stop. VREF settles within about 2.5 ms of DONE.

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

The table gives the figures of the whole run on a clean clone of commit 55f166b (2026-12-25), the run that the README's tables give, with the core extracted as described above. Supply current is the mean over the last 0.5 ms of the 3 ms calibrate run, about 2.2 ms after DONE, with CLK stopped.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typical
     - slow_cold
     - fast_hot
   * - VREF, calibrated
     - mismatch-free part
     - 1.2300 V
     - 1.2318 V
     - 1.2277 V
   * - Supply current
     - CLK stopped
     - 196 nA
     - 150 nA
     - 262 nA
   * - Calibration time
     - clocks from START to DONE, START 0.31 periods after a CLK rising edge
     - 8.69
     - 8.69
     - 8.69
   * - Start-up time
     - VBAT ramped from 0 V in 100 us, START before READY, to within 1% of the calibrated VREF
     - 3.43 ms
     - 4.65 ms
     - 2.76 ms
   * - Line regulation
     - VBAT ramped from 2.4 to 4.2 V in 18 ms, code held, worst of 0 and 70 C
     - 0.116%
     - 0.132%
     - 0.099%
   * - Temperature coefficient
     - box method, 0 to 70 C, 3.0 V
     - 20.6 ppm/C
     - 23.9 ppm/C
     - 17.1 ppm/C
   * - Loop phase margin
     - VREF on 2 pF
     - 88.8 deg at 533 Hz
     - 88.3 deg at 475 Hz
     - 89.2 deg at 599 Hz
   * - Trim step at the OTA input
     - block bench of the DAC
     - 205.0 uV
     - 205.3 uV
     - 205.3 uV
   * - Output noise
     - 0.1 to 10 Hz, estimate from .noise
     - 424 uV rms
     -
     -

In the same run 16 mismatch samples were calibrated at each of typical,
slow_cold and fast_hot, and each of the 48 ended with a residual OTA offset
within 0.5 mV, at most 111, 123 and 260 uV at the three corners. At typical
their VREF lay within -0.64% to +0.44% of the mismatch-free part. One decision,
the last of fast_hot sample 3, went against an OTA output 21.9 mV below its
reference, and that sample holds the 260 uV.

Temperature behaviour
---------------------

The kit's res_xhigh_po loses its temperature coefficient in ngspice. L is
chosen for zero slope in silicon with the kit's tc1 of -2.47e-3/K, so the
simulated curve is tilted where silicon is expected to be flat.

The curves below come from the typical corner of the earlier whole run, from the schematic, with the part trimmed at 37 C to code 31.

.. image:: vref_temperature.png

.. image:: vref_supply.png

.. image:: startup.png
