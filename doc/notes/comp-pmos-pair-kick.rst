Comparator with a PMOS pair on a switched tail
==============================================

A StrongARM latch with a PMOS input pair fed from a switched tail of two 0.42 um by 20 um devices was tried to reach inputs down to 0.5 V (run folder comp2, deck sweep_tt.spice, typical, 75 fF on each input).
The pair of 10 um by 4 um has about as much gate capacitance as the 75 fF on each input, so the common source rising at the strobe pulled both inputs up by 0.7 to 1.1 V, and with the common source reset to ground the kick grew to 1.2 to 1.4 V and no decision was made at slow_cold.
Tying the pair sources to VBAT, resetting ON and OP high and switching the NMOS latch at its foot cut the kick to about 1 mV and gave the right sign for 200 and 600 mV at typical, but inputs of 2 and 20 mV of either sign all gave DEC high.
The pair only injects current once the outputs have fallen a PMOS threshold below VBAT, so the NMOS latch and the unequal loads on ON and OP decide first, which leaves a systematic offset of more than 20 mV.
That version is not in the cell, which still has the NMOS input pair.
