False operating point of the trim DAC in the decision bench
===========================================================

A threshold search over many transients of the decision bench at typical, sample 1, gave one run whose OUT fell 42 mV against CREF for an input of +25 uV.
Its operating point had the trim DAC's behavioural resistor string at 182 kV, a false solution that a plain Newton start reaches for some source values: the same point came out correct for inputs 1 uV either side.
With ngspice's noopiter option, which starts the operating point at gmin stepping, the point was correct for every input tried, and the decision bench sets it.
A false point of this kind makes the OTA current wrong by far more than the input error, so it shows as wrong decisions and cannot pass the row silently.
