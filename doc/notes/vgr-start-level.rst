Start level of the replica gate
===============================

With the latch reset moved to EQ, slow_cold mismatch sample 12 ended at code 32 with 366 uV of residual offset, while the sign of OUT at the later strobes put the zero near code 30.
The replica diode that sets VGR is off while HOLD is low, so its gate floated at 1.55 V, 0.43 V above VG.
HOLD rises at the first CLK edge after START, and the 12 nA copy from NR then slewed the 5 pF of the diode's gates down, so VGR was still 0.27 V above its final level at the MSB strobe and took about 150 us to settle.
OUT and CREF start every integration at VGR, and an OUT that starts far from the level at which the OTA's output current is zero integrates the OTA's output conductance as well as its offset, which decided the MSB the wrong way.

The diode's drain is now a separate node that a switch closes only while HOLD is high, and VGR is tied to VG through a copy of SW while HOLD is low, so the replica draws no current from VG in normal operation and starts each calibration from the held level.
The same deck then cleared the MSB and ended at code 30 with 67 uV of residual offset.
The gates of the diode add about 5 pF to VG in normal operation, beside the 10 pF hold capacitor.
