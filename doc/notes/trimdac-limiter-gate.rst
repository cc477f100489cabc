Gate of the tail limiter at power-up
====================================

The ready bench missed its settling row with VREF 0.49, 0.48 and 0.55% from its settled value when READY rose at typical, slow_cold and fast_hot.
A copy of the ready deck run to 12 ms with the DAC nodes saved showed the limiter passing about 1% of its final current at READY at all three corners, so the OTA ran on the small tail of the bypass resistors, and VREF stepped by 5 to 7 mV when the limiter opened 3.5, 4.3 and 2.8 ms after VBAT crossed 2.4 V.
The limiter gate GL rides up to VBAT with the ramp through the gate-to-well capacitance of the limiter, whose well is the tail node, and only the VBE/R sink of about 2.5 nA pulls it down, so the 3200 um2 gate of the W 400 L 8 limiter took 2 to 3 ms to slew once NG had come up.
The DAC units, which were the first suspect, were at 78% of their final current at READY at slow_cold with VREF already within 0.06%, so at the power-up code they move VREF much less than the tail does.
The limiter is now W 80 L 2, a twentieth of the gate area, whose saturation current at the diode's VSG is 107 to 109 nA against 101 to 104 nA for the old device at the three corners, so the cap on a runaway tail is nearly unchanged.
The limiter now passes 90% of its final current 1.4, 2.3 and 0.85 ms after VBAT crosses 2.4 V, and the ready bench gives VREF 0.09, 0.06 and 0.37% from its settled value at READY at typical, slow_cold and fast_hot.
At fast_hot the rest is the core's own settling after the start-up overshoot of VREF.
