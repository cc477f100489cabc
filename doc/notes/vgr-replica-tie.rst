VGR tied to VG outside calibration
==================================

VGR starts near VBAT when HOLD rises, and in the whole-circuit calibration at typical it was still 250 mV above VG at the first integration and 75 mV above it at the second, because the replica diode carries about 4 pF of gate on 12.5 nA.
A first fix tied VGR to VG through a transmission gate while HOLD is low and cut the replica's current with a switch at the top of its stack.
The calibrate bench at typical then settled more slowly after DONE, with VREF still moving by 140 to 200 uV over its last 0.5 ms against 20 to 60 uV before, and sample 1 ended with 229 uV of residual offset against 34 uV without the tie.
The cause was not traced, and the tie was removed. The slow start of VGR is left, since the first decisions carry errors of millivolts, and without the tie sample 1 ended at its zero.
