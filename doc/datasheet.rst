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

Figures in this sheet are from schematic simulation in ngspice with the
kit's models, at the corners named. No figure comes from an extracted layout,
because the core is not drawn yet.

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
     - the core runs and its loop has settled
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
reference. In the startup bench READY rose 9.6, 14.8 and 6.1 ms after a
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

The table gives the figures of the whole sign-off run of this release, from schematic simulation. Supply current is taken with CLK stopped, 2.5 ms after DONE.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typical
     - slow_cold
     - fast_hot
   * - VREF, calibrated
     - mismatch-free part
     - 1.2196 V
     - 1.2070 V
     - 1.2349 V
   * - Supply current
     - CLK stopped
     - 159 nA
     - 120 nA
     - 224 nA
   * - Calibration time
     - clocks from START to DONE
     - 7.7
     - 7.7
     - 7.7
   * - Start-up time
     - VBAT ramp of 100 us, to within 1%
     - 1.73 ms
     - 3.94 ms
     - 0.70 ms
   * - Line regulation
     - 2.4 to 4.2 V, worst of 0 and 70 C
     - 0.15%
     - 0.21%
     - 0.18%
   * - Temperature coefficient
     - box method, 0 to 70 C, 3.0 V
     - 26.7 ppm/C (1)
     - 20.6 ppm/C (1)
     - 23.8 ppm/C (1)
   * - Loop phase margin
     - VREF on 2 pF
     - 88.1 deg at 463 Hz
     - 87.8 deg at 414 Hz
     - 88.5 deg at 521 Hz
   * - Trim step at the OTA input
     - block bench of the DAC
     - 248.7 uV
     - 224.4 uV
     - 283.7 uV
   * - Output noise
     - 0.1 to 10 Hz, estimate from .noise
     - 426 uV rms
     -
     -

(1) From an earlier whole run of the same configuration, whose trims ended at codes 31 and 48. In the last run the DC temperature sweep fell into the high-current or zero-current state between points, so the figure is open.

The trimmed accuracy is not met yet. Over 16 mismatch samples at typical the error after trim spans -2.17% to +3.85% of the mismatch-free VREF, against the 1% of the specification, because the comparator's decisions follow its own strobe kick. Until that is mended, a part should be treated as untrimmed, with the spread before trim of -3.48% to +2.56%.

Temperature behaviour
---------------------

The kit's res_xhigh_po loses its temperature coefficient in ngspice. L is
chosen for zero slope in silicon with the kit's tc1 of -2.47e-3/K, so the
simulated curve is tilted where silicon is expected to be flat.

The curves below come from the typical corner of the earlier whole run, from the schematic, with the part trimmed at 37 C to code 31.

.. image:: vref_temperature.png

.. image:: vref_supply.png

.. image:: startup.png
