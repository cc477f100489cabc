Trim DAC switch leakage
=======================

With the steering switches in the VBAT well, each bit carried the drain-to-well leakage of its two switch sources, about 2 pA each at every temperature and nearly independent of the switch width.
The mid-scale DNL run (block_ota_dac, codes 31 and 32 at the typical corner) gave a major-carry step of 0.36 to 0.49 LSB instead of 1 LSB, because the five low bits together carried ten leakage currents against two for the MSB.
The switch pair of each bit now sits in its own well tied to the bit node, so the source junctions see no bias, and the carry step is 0.997 LSB.
The drain leakage of each unit, about 1.8 pA, remains and scales every bit alike.
