Operating point in a state of 5 nA
==================================

The calibrate bench at slow_cold started from an operating point with VREF at 0.564 V and 5 nA from VBAT, and ended there after its calibration with 55 mV between the OTA inputs (A above B) and code 54.
In that state the emitters sit near 0.55 V and 0.50 V, R1 carries almost no current, and the NMOS input pair of the OTA, with its inputs at 0.53 V at 0 C, has no gate drive left to steer its tail, so the loop does not pull VG down.
The start-up cell's sense line SNS stays at 2.399 V, because the sense copy of a few pA still beats the off-state leakage that is meant to pull SNS low, so the cell does not act.
The operating point hint had placed both emitters at 0.55 V; with 0.62 V the same deck reached the running state at slow_cold (1.232 V, 146 nA), typical and fast_hot, and the hint in benches/nodeset.spice now uses 0.62 V.
The analog top alone, started from the old hint (deck lowstate.spice, not kept), reached the running state at slow_cold, so the 5 nA state was seen only with the calibration logic in the deck, and no bench holds it yet.
The start-up cell's sensing of a low core current is set by leakage, and a defined sink on SNS, or an input stage that works at the emitter level of a dead core, is still to be designed.
