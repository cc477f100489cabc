READY delay snapped by the simulator's step
===========================================

With the smaller delay capacitor, the analog top's ramp deck gave READY 1.1 ms after the ramp at slow_cold with VREF still at 0.57 V, while the same deck with a 2 us step limit instead of 20 us let the delay node ramp at 0.16 V/ms as designed.
The waveforms showed the delay node DLY jumping from 0 V to VBAT within one step at the moment DEAD released it.
DLY carried the snap pull-up M21 from its own inverter's output, which made DLY and NDLY a latch held in its low state only by the capacitor, and a long step found the other state as a valid solution.
DLY now has no feedback at all. The inverter's pull-up runs through M24, which READY opens once it is high, so the slow ramp draws no crossbar current afterwards, and M25 pulls NDLY high while the core is dead so that READY falls again if the core stops.
The ready deck runs the ramp at step limits of 20 us and 1 us, and READY moves by 15, 20 and 2 us between them at typical, slow_cold and fast_hot.
