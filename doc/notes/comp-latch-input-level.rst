Latch inputs reset to VGR
=========================

The first preamplifier version reset the storage capacitors' latch side, and so the gates of the StrongARM input pair, to VGR, which sits about 1.15 V above ground at slow_cold.
In the decision bench at slow_cold the latch then took 130 to 300 ns to decide inputs of 50 to 100 mV at its gates, because the NMOS pair had only a few hundred mV of gate drive above its threshold, and one of four samples gave a wrong decision at the 2 us limit.
The latch inputs are now reset to VBAT by a PMOS switch each, so the pair has full gate drive at every corner. The same four samples then gave no wrong decision, and in the final circuit DEC reaches the logic 57 to 60 ns after CLK rises at slow_cold, with no wrong decision over 16 samples.
