Operating point of the analog top
=================================

With the tail limit in place, the operating point of the analog top failed at fast_hot in every stepping method, and for some netlists also at typical, and the kernel's 10 us transient fallback left VREF near 0.39 V.
The same deck converged when the comparator was left out, and the circuit before the OTA changes converged with it, so the search is close to its limit rather than without a solution.
A hint on VG, OUT, PM, the core nodes, the tail and the load nodes, with the first Newton iteration allowed 400 steps instead of 100, converges in that first iteration at every corner.
The loop, noise, recovery, calibrate and sweep benches load the hint; the start-up and power-up benches start from a ramp and need none.
