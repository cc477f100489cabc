Model bins of the one-device DAC bits
=====================================

The trim DAC bits were redrawn as one device each, with the width scaled by 2^k.
A device run at the typical corner showed that the pfet_g5v0d10v5 model picks its bin from the total width, not the finger width, and that bins carry their own temperature behaviour: per micron, a 1 um device carried 3.6 times the current of an 8 um device with eight 1 um fingers at 37 C and 5.8 times at 0 C.
Every device on the unit gate VU (reference diode, bits, half units) is therefore built from 20 um fingers, so that all of them, from the 20 um LSB to the 1000 um reference device, sit in the one bin that starts at 20 um, and the reference is split into two devices because that bin ends at 1000 um.
A first set of cascodes drawn with 0.42 um fingers fell into the 7 to 15 um bin with narrow fingers and stopped the DAC run with a BSIM parameter error, so the cascodes use 20 um fingers too.
