Comparator kick on unequal inputs
=================================

Three calibrations of the mismatch-free part at typical ended at codes 29, 31 and 42, where the offset lies within half a step of code 32.
Each strobe pulls OUT and CREF down by about 450 mV in common mode, and the two gates of the OTA load clamps put some 5 fF on OUT that CREF did not have, so each kick left a differential of about 25 mV against a signal of 7 mV for 0.1 mV of offset.
The comparator was also reset at the falling CLK edge, after EQ had opened, so its reset kick landed on the integrating nodes.
CREF now carries two dummies of the clamp gates, and the logic releases the strobe as soon as the comparator has decided, so the reset kick falls inside the equalize time.
The calibrate bench then ended at codes 32 and 31 in two runs, with 96 and 121 uV of residual input error. Whether two runs of one deck may differ by a code is not settled.
