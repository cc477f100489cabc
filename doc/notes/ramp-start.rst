Start from a battery ramp at slow transistors, 4.2 V and 0 C
============================================================

At slow_cold_4v2 of the crossings (ss, 4.2 V, 0 C, high passives) the calibrate bench gave no value.
Its operating point from the general hint had READY low, VREF at 2.69 V and 24 uA from VBAT.
The transient left that state, VREF was 1.236 V at 3 ms, but READY rose only after the bench's 13 clocks, so DONE never rose.
The DC trim search met the same case: at mid-scale in closed loop the operating point needed ngspice's transient fallback, and ended with READY low, VG 1.03 V below VBAT, VREF at 0.79 V and 14.4 uA from VBAT.
The ready bench reaches READY at 3.47 ms from a 100 us battery ramp at this crossing, so the part never reaches that state from power-up.

The trim search now stops as soon as READY is low at mid-scale.
It is then run again from the end of a 6 ms ramp of its own deck at mid-scale, whose node voltages wrnodev writes and the search reads as .nodeset lines.
From that hint the closed-loop points converge at once, the search ends at code 32 with VREF at 1.2328 V and 151 nA, and READY is high at both closed-loop points.
The held points of the trials all go to gmin stepping from it, so the search there takes 362 s against about 10 s at the corners of the locked limits.
A hint of only the core, mirror, start-up and OTA pair and load nodes was no faster and was dropped.

The calibrate bench, when READY is low at its operating point, starts from the same ramp's node voltages, named as in the chip.
At slow_cold_4v2 it then calibrates to code 32, with VREF at 1.2328 V, 70 uV of residual offset, 151 nA, 7.7 clocks, a handshake margin of 70 ns and no decision miss.
The hint of the slow part at 0 C, which had served this crossing before the supply condition of READY, is removed.
