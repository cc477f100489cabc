Trim step still settling at READY
=================================

The startup bench, run by hand with the header of slow_cold mismatch sample 10 (code 25), gave READY 3.98 ms after VBAT crossed 2.4 V and a calibration from START at 4 ms that ended with VREF at 1.23435 V, 4.8 mV (0.39%) above the calibrate bench's 1.22958 V for the same sample, about two codes.
The same deck with START moved to 9 ms ended at 1.22960 V.
VREF itself was within 0.1% of its settled untrimmed value at READY, so the difference comes from the trim DAC's unit current, which still settles after READY (within 1% at 2.92, 4.61 and 2.23 ms at typical, slow_cold and fast_hot in the last ready runs, against READY at 2.40, 3.56 and 1.59 ms).
A part whose offset needs a code far from mid-scale is then trimmed with a step that is too large, and the error at VREF grows with the distance from code 32.
The mismatch-free part ends at code 32, so the startup and powerup rows do not see it.
The fix, a READY that waits for the DAC reference or a unit gate that settles with the core, is not made yet.
