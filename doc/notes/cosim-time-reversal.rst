Time reversal in the co-simulated logic
=======================================

ngspice cuts the truncation tolerance to 1 for event-driven devices, and an option that restored the analog value (xtrtol=7) halved the run time of the calibrate bench.
In the first whole run of the configuration, every calibrate run at fast_hot then stopped on "time reversal in Icarus Shim VPI", because ngspice rejected steps behind a time the co-simulated logic had already reached.
The option was removed, and the fast_hot calibration deck ran without a reversal and ended at code 31, in 1 min 42 s against about 40 s.
With the comparator that captures its decision and the 18 nA OTA, 9 of the 48 mismatch runs of the calibrate bench at the three corners (typical sample 11, slow_cold samples 4 and 8, fast_hot samples 1, 3, 5, 8, 11 and 13) stopped on the same reversal, each at a CLK edge between 0.11 and 0.27 ms, while the mismatch-free runs at the three corners did not.
The cause inside the co-simulation has not been traced, so those samples give no value and the rows that read them stay open.
