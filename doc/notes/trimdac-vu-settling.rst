Settling of the DAC unit gate
=============================

With all VU devices at L = 20 um, the VU node carried several tens of pF of gate capacitance against about 2 nA of pull-down, and the 100 us VBAT ramp of the analog top at the typical corner showed VU still 0.12 V above its final value after 10 ms, with the unit current at a few percent of its final value.
The unit devices, the reference and the half units are now at L = 2 um, which keeps the area per unit of the first cut, and VU follows the core current within about 0.5 ms.
The same ramp then showed a slower tail from the CTAT resistor, whose distributed substrate capacitance takes several milliseconds to charge and draws its charge through VU, so VU was still 13 mV low, about 40% too much unit current, 2.4 ms after the core current appeared.
The resistor was shortened from 700 to 470 Mohm by widening MNX, which lifts X about 0.2 V above VBE and needs less resistance for the same CTAT slope, and the time constant fell from about 5 ms to about 2.4 ms.
The tail is not removed. The unit current comes within 5% of its final value about 7.5 ms after the core current appears, so a calibration that starts earlier trims with a step that is too large.
In the startup bench at typical, READY at 4.02 ms started a calibration on that tail, and VREF settled 14 mV high against the calibrate bench.
The resistor units are now 0.35 um wide and 5324 um long, the same resistance on a sixteenth of the area and substrate capacitance, and the READY delay capacitor of the start-up cell was raised from about 6 to about 22 pF.
The same bench then showed READY at 9.6 ms and VREF 3 mV from the calibrate bench, about one trim step, with the step still 248.7, 248.7 and 248.2 uV at 0, 37 and 70 C.
