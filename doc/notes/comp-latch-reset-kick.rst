Latch reset kick on the stored offset
=====================================

The calibrate bench at slow_cold, mismatch sample 12, ended at code 48 with 3.8 mV of residual offset, while its untrimmed VREF was within 0.1% of the mismatch-free part.
A rerun of its deck to 0.4 ms with the comparator's nodes saved showed the bit-4 strobe at 142.1 us decided low with OUT 754 mV above CREF, and every later strobe decided high, so bit 4 stayed set.
At the CLK fall that started that integration, STROBE and EQ fell together.
The latch reset pulled P, Q, ON and OP from 0 V to VBAT, and at the same time EQ released the latch inputs YP and YN from VBAT.
The channel charge of the W 10 input devices then lifted both floating inputs to 3.35 V, about 0.95 V above VBAT, and through the 100 fF storage capacitors lifted the preamplifier outputs by 0.77 V.
YP stayed clamped about 0.5 V above VBAT by the drain junction of its reset switch for the whole integration, YN sat 0.1 V above it, and the latch, started from inputs above its supply, resolved the wrong way at the strobe.
The same kick came at every CLK fall of every run, and only this large input, which drove OUT to 2.08 V at a 2.4 V battery, clipped it into a wrong decision.

The latch now resets when EQ rises instead of when STROBE falls (STR is STROBE and not EQ, a NOR of STROBEB and EQ).
EQ rises only after RDY, so the decision is already held by the capture latches, and the latch inputs are still held at VBAT by EQ while the latch resets.
At the CLK fall nothing in the latch moves when YP and YN are released.
The same deck with the new comparator decided high at the bit-4 strobe, and every decision of the search followed the sign of OUT against CREF.
