Amplifier stand-in in the start-up deck
=======================================

The first start-up deck closed the core with a linear transconductance of 2.5 mS and 4 Mohm to VBAT, and the core never started at typical (deck su_tt_100u.spice, VREF held at 0.34 V).
That stand-in sources microamps for millivolts of input even with no core current, and its resistor pulls VG to VBAT, so it outweighed the tens of nanoamps of the injector, which the real OTA, starved of its tail current, would not do.
The stand-in output current is now limited by a copy of the core tail current and its output resistance is 1 Gohm, which keeps the zero-current state of the OTA, and the core starts from both supply ramps at every corner.
