Start of the unit gate
======================

VU carries about 22 pF of unit gates and starts at VBAT after a battery ramp, so the reference current alone would take milliseconds to pull it down by a VSG.
A helper pulls VU down while a unit sense, gated by VU, carries less than a PTAT sense from NG, and turns off once the sense wins.
The first ramp run at typical showed the units within 1% of their final current only 6.9 ms after VBAT crossed 2.4 V, 1.4 ms after the core, because the PTAT sense of 18 pA charged the helper node K slowly and the helper overshot.
The sense is now 0.1 nA against three reference fingers, and the reference current was raised from about 3 to 5 nA, which shortens the small-signal settling of VU to about 0.3 ms.
The units are within 1% of their final current 4.9, 9.3 and 3.2 ms after VBAT crosses 2.4 V at typical, slow_cold and fast_hot, against 5.6, 8.9 and 1.9 ms for VREF to come within 1%, so the DAC follows the core by at most 1.3 ms.
