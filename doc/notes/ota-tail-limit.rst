Tail limit and the high-current state
=====================================

With the tail raised to three mirror units, the operating point of the analog top found the high-current state at typical and fast_hot (VREF 2.92 and 4.11 V, tail 0.87 and 2.5 uA).
In that state the pair was in triode with DP and DN within 0.1 V of the tail node, and the DN clamp drained 399 of the 606 nA on the DN side, so the DN copy into the PMOS mirror matched the DP copy and OUT stayed at VG.
A limiter now passes the tail: a PMOS whose gate sits one diode VSG below the tail node, with the diode current drawn by a VBE/R sink from NG, so it passes the nominal tail in triode (9 to 19 mV) and caps a runaway one at a few times its nominal value.
A first bias taken through a resistor from the diode to VSS grew with the tail node, which rises to VBAT once the limit holds, and let 670 nA through at fast_hot; the VBE/R sink grows only with VBE and the VGS of its follower.
With the limiter the core left the state after a 200 us pull in 5.6, 4.4 and 7.3 ms at typical, slow_cold and fast_hot, slowed by the DN clamp, which drained DN while OUT was low; the DN clamp is now a gate load on OUT only, so CREF still matches OUT.
The recovery bench now gives 1.7, 1.9 and 2.8 ms after the pull and at most 0.06 ms after the 100 us dip of VBAT to 2.0 V; without the limiter the core stays in the state for the whole 7 ms window at typical and fast_hot.
