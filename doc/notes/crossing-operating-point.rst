Operating point at slow transistors, 4.2 V and 0 C
==================================================

The first run of the crossings gave no phase margin in the loop bench at slow_cold_4v2 (ss, 4.2 V, 0 C, high passives), 6 wrong decisions of 12 in the decision bench, and a mismatch-free calibrate run that never calibrated.
Every other crossing, and every other bench at this one, met its rows.

In all three benches gmin and source stepping failed, and ngspice's fallback, a 10 us transient, ended off the running state.
In the loop and calibrate decks VREF sat at 0.50 and 0.48 V with VG 1.07 and 0.97 V below VBAT, READY low and the start-up cell pulling on VG, and the loop deck drew about 11 uA from VBAT.
In the decision bench OUT sat at VBAT with the bench loop at its 20 mV limit, and the pair's common source at 1.11 V against 1.61 V in the running state.
A transient of the loop deck started from its point left it at once: VREF passed 1.74 V at 51 us, was within 0.2% of 1.236 V at 2 ms, and READY was high at 5 ms.
The ready bench, from a 100 us battery ramp, started normally at this crossing, with READY 3.32 ms after VBAT crossed 2.4 V.
The calibrate run from that point recovered too, but READY rose about 3 ms later, after the bench's 13 clocks, so START stayed pending and DONE never rose.

The hint of the analog top with the emitters at 0.62 V still ended at that point, and so did 0.675 V alone.
With the emitters at 0.675 V and the amplifier nodes at their slow, cold values (tail and common source 1.6 V, DP and DN 1.1 V), the first iteration converged to the running state, VREF 1.2328 V.
In the decision bench a plain Newton start from a fresh circuit, which noopiter skips, let source stepping find the point, with the zero-current input at 117 uV.

Each bench now repeats its operating point when the first one is off the running state, and leaves it as found otherwise, so the corners of the locked limits take the same path as before.
The loop bench takes each operating point from a 10 ms transient from zero when READY is low.
The decision bench resets the circuit and repeats with the plain Newton start when OUT is more than 10 mV from VGR.
The calibrate bench repeats a failed run from the hint of the slow part at 0 C when READY was low at its start.
A transient operating point was tried in the calibrate bench as well and dropped, because the co-simulated logic did not answer START after it, and HOLD never rose.
A state that READY accepts, such as the state of 5 nA at slow_cold, stays as found, so the runs that end in it still fail their row.

At slow_cold_4v2 the loop now gives 88.2 degrees, the decision bench 0 wrong decisions and a 72.5 ns handshake, and the calibration a residual offset of 70 uV at code 32.
The loop's operating point from the transient has VREF at 1.2359 V, 3.1 mV above the point that the cold hint gives.
The two differ in the start-up cell's delay node, which is still charging at 10 ms, and by 30 mV in the DAC's bias gate.
From the cold hint the loop gives 88.1 degrees, so the phase margin hardly depends on which of the two the run takes.
