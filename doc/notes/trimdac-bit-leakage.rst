Junction leakage in the one-device DAC bits
===========================================

With one device per bit, each bit carries the leakage of one drain junction, about 2 pA at the default gmin of 1 pS across a 2 V junction, instead of one per unit.
The DAC level run at the typical corner (codes 31 and 32) gave a major-carry step of 0.73 LSB, and the same run with gmin at 1e-15 gave 0.996 LSB, so the error is the simulator's junction conductance rather than the binary weighting.
A cascode on every bit, in its own well tied to its source, now holds each unit drain about 0.9 V below VBAT, which brought the carry step to 0.88 LSB at the default gmin and 0.998 LSB with gmin at 1e-15, where the HALF step is also 0.50 of a step against 0.53 at the default gmin.
The remaining error is below half an LSB at every corner, so the code stays monotonic.
