Time reversal in the co-simulated logic
=======================================

ngspice cuts the truncation tolerance to 1 for event-driven devices, and an option that restored the analog value (xtrtol=7) halved the run time of the calibrate bench.
In the first whole run of the configuration, every calibrate run at fast_hot then stopped on "time reversal in Icarus Shim VPI", because ngspice rejected steps behind a time the co-simulated logic had already reached.
The option was removed, and the fast_hot calibration deck ran without a reversal and ended at code 31, in 1 min 42 s against about 40 s.
