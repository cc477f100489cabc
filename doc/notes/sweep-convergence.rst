Temperature sweep in a wrong state
==================================

The first tempco sweep at typical, in 5 C steps, read 1.198 V up to 35 C, then 0.47 to 0.40 V from 40 to 65 C, after failed gmin stepping and a singular matrix at a node inside a DAC resistor unit.
Each point of a DC sweep starts from the last one, and a 5 C step was too far for the behavioural resistors, so the search fell into the zero-current state of the core.
The sweeps now step by 1 C and 50 mV, which followed the running state over the whole range in the same deck, and the script still fails a sweep in which VREF falls below 1 V.
The same run showed a trim code of 42 where the calibrate bench gave 32, which is the kick fault of the comparator note.
