Drain-induced current error between DAC bits
============================================

The first redraw cascoded the five low bits and left the MSB on its bit node.
The DAC level run at the typical corner gave a major-carry step of 5.6 LSB, because a unit at 2 V drain-source carries about 17% more current than one at 0.6 V in weak inversion at L = 20 um.
Every bit and the steered half unit now have a cascode, gated by VG, with the same 20 um fingers per unit as the bit itself, so all unit drains sit at the same voltage, and the carry step returned to 0.88 LSB.
The fixed half unit on DP has no cascode; its extra current only moves the centre of the range by about a tenth of a step.
