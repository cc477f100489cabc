Up shifter state in a DC operating point
========================================

With VDIG at 0 V both input devices of the up shifter are off and its latch has two stable states at DC.
A VBAT ramp of 100 us with VDIG absent always ends with OUT low, below 0.31 V at every corner, because the capacitors on the latch nodes and the stronger PMOS on the Y side decide it.
An operating point at 3.0 V with VDIG at 0 V (deck dbg7.spice, typical) instead settled with OUT high.
This was not changed, since a fix that holds the latch without VDIG needs a path that conducts with VDIG present.
Benches that start from an operating point should have VDIG present or IN defined, or ramp VBAT.
