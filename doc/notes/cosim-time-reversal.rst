Time reversal in the co-simulated logic
=======================================

ngspice cuts the truncation tolerance to 1 for event-driven devices, and an option that restored the analog value (xtrtol=7) halved the run time of the calibrate bench.
In the first whole run of the configuration, every calibrate run at fast_hot then printed "time reversal in Icarus Shim VPI", because ngspice rejected steps behind a time the co-simulated logic had already reached.
The option was removed, and the fast_hot calibration deck ran without a reversal and ended at code 31, in 1 min 42 s against about 40 s.

With the comparator that captures its decision and the 18 nA OTA, 9 of the 48 mismatch runs of the calibrate bench printed the same message at a CLK edge between 0.11 and 0.27 ms, and the bench failed them, because it took every log line that starts with "Error" as a failed run.
The logs of typical sample 11 and fast_hot sample 1, rerun, show that the simulation goes on to its end and prints every figure.
The message comes from the shim when ngspice retries a rejected step at a time before the one that Icarus has reached, and d_cosim cannot take a step back.
The two times in the message differ by 1.3 to 20 ps in the 25 runs at typical and fast_hot, while the logic works in 1 ns units and every handshake keeps at least 20 ns of margin, so no two edges that the logic sees can change order.

The benches now read each reversal line and take the largest lead of the logic over ngspice.
A run fails when a lead passes 1 ns or a reversal line does not parse, and any other error line still fails it.
The calibrate bench prints the lead as cosim_lead_ps.
