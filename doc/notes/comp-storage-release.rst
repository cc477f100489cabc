Release of the offset storage
=============================

The latch inputs were first released 30 to 50 ns after EQ.
In the decision bench at typical, sample 1, the switch charge of EQ left OUT 1.35 mV below CREF when both were let go, and the preamplifier, which needs about 1 us to follow such a step, passed about -13 mV of it to the latch after the release, about 9 uV at the OTA input.
The release was then delayed by about 2 us, from a copy of the mirror unit on VGR charging 32 fF, so that the step was stored with the offset, and the decision bench passed.
The whole-circuit calibration at typical, sample 1, then kept the MSB where it had to clear it and ended at code 32 with 3.7 mV of residual offset.
At the MSB strobe OUT was 560 mV above CREF: the preamplifier had gone to its limits (DA at 1.68 V, DB at 3.0 V) within the first 2 us, while its outputs were still stored, and the release came about 10 us after EQ because VGR, which set the delay current, was still 250 mV above VG one clock after HOLD rose.
YP was left only 4 mV above YN, and the latch decided on its own offset.
The latch inputs are now released by EQ itself, through one inverter, so a large error is never stored, and the switch charge of EQ goes into the decision, within about 10 uV at the input in the samples run.
The same calibration then ended at code 17, the zero of that sample, with 34 uV of residual offset, and the decision bench now ends each run with a strobe at 6 mV of input error.
