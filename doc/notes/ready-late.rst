READY late after a battery ramp
===============================

In the last whole run READY rose 9.6, 14.8 and 6.1 ms after the battery ramp at typical, slow_cold and fast_hot, which left a slow_cold part with 3% of untrimmed error only 2.5 ms of the 20 ms start-up limit.
A deck of the analog top alone from the 100 us ramp showed two causes.
The injector took tens of nA out of VG, so VG needed 1.3 ms at typical and 3 ms at slow_cold to fall far enough for the core to run, and the delay capacitor of 22 pF then took 8 ms to reach the threshold of the READY inverter on its 1.25 nA copy.
The injector is now a full copy of the start-up bias (M9 equal to its diode M8), and the delay capacitor is one 60 um by 60 um MIM capacitor of 7.2 pF.
The core now runs about 0.3 ms after the ramp at slow_cold, VREF overshoots to 2.5 V for about 0.3 ms at fast_hot, and the ready deck gives READY 2.55, 3.69 and 1.76 ms after VBAT crosses 2.4 V, with VREF within 0.08% of its settled value at READY.
