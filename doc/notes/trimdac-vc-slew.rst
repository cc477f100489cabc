Slew of the cascode bias
========================

The battery-ramp run at fast_hot showed VU at its final value 2.5 ms after VBAT crossed 2.4 V, but the unit current at 5 pA instead of 43 pA until 3 ms and within 1% only at 4.3 ms.
VC had risen to 4.04 V, above VU, when the units turned on and their drains charged, and the replica sink of 40 pA discharged the cascode gates at about 0.2 V/ms.
The replica is now 12 cascode fingers in parallel on a 0.4 nA PTAT sink, one unit current a finger, so VC follows VU within a few hundred microseconds and the unit current is within 1% of its final value 3.2 ms after VBAT crosses 2.4 V at fast_hot.
