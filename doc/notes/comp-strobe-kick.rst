Comparator kick on the inputs at the strobe
===========================================

The first comparator had a 4 um tail switch and a 20 um by 1.2 um input pair, and with 50 fF on each input it pulled both inputs down by about 0.7 V at the strobe and left them there until CLK fell (deck ck_tt.spice, typical).
The strong tail drove the pair far into strong inversion and then into triode once the drains had fallen, so its whole channel charge was taken from the floating gates.
A mismatch between the capacitance of OUT and CREF turns that common step into a differential error, and the release at CLK falling would have landed at the start of integration.
The tail is now four devices of 0.42 um by 20 um in series, about 1 uA, and the latch resets itself as soon as it has decided, so the large part of the kick is returned within a few hundred nanoseconds while OUT and CREF are still being equalized.
The peak common kick is still 0.26 to 0.96 V over the corners (block bench block_comp_timing.spice), and the differential error it makes scales with the capacitance mismatch of OUT and CREF.
