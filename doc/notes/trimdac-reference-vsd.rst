Unit drains against the reference diode
=======================================

The first cut of the larger DAC biased the unit cascodes from VG, which put the unit drains at VG plus a cascode VSG.
The operating points at typical, slow_cold and fast_hot gave a unit VSD of 0.68, 0.59 and 0.78 V against a reference-diode VSG of 0.64, 0.78 and 0.51 V.
A device run at L 20 showed about 12% more current per volt of VSD in weak inversion, so the step would move by some 3% between corners from this alone.
The cascodes now take their gate VC from a replica cascode hung from VU, so every unit drain sits at VU and sees the reference diode's VSD.
The replica and the unit cascodes are W 0.42 L 4 fingers in one bin, and the unit VSD is within 13 mV of the reference VSG at every corner.
The held VG no longer carries the cascode gates either.
