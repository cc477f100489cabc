Calibration started before the loop had settled
===============================================

In the startup bench at typical, READY rose at 4.02 ms, when VREF was still 9 mV below its settled value, and the calibration that START had requested at 4 ms ran at once.
VREF then settled at 1.2043 V, 24 mV below the 1.2283 V of a part calibrated from its settled state in the calibrate bench, and was still creeping up by 0.1 mV/ms at 24 ms.
The READY delay counts from the sensed current, not from a settled loop, and some slow node of the part is still moving at 20 ms.
The slow node was the reference of the trim DAC, which is described in the note on the DAC unit gate.
The READY delay capacitor is now about 22 pF, and in the same bench READY rose at 9.6 ms and VREF settled 3 mV from the calibrate bench, about one trim step.
