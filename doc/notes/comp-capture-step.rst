Held latch states lost in one simulator step
============================================

The decision bench (benches/decision.spice) was first run with a comparator that reset its StrongARM latch about 100 ns after the capture, with ngspice's trapezoidal rule and trtol=1, the value that ngspice sets itself beside co-simulated logic.
At slow_cold, sample 4, -100 uV, the latch decided correctly and one capture latch was set 150 ns after the strobe, and then, in a single step of 3.2 ns at 288 ns, as RDY and the latch reset switched, the other capture latch was set as well although its input had stayed low, so DEC went high.
Whether a run failed changed with the sample, the step limit and the charge tolerance.
The capture latches were then locked, so that neither can be set once one is, and the latch is no longer reset in CLK high but when its strobe falls, so that nothing in the comparator switches after the capture except the ready delay.
With the trapezoidal rule a threshold search still showed, in 2 of 88 strobes at typical, a capture latch set without input in a single step of about 1 ns (sample 4, +100 uV), and with gear integration at trtol=1 the bench showed a regenerated latch that changed state in the first step of 1.7 ns after a CLK edge that followed a 0.87 us step (sample 1, -100 uV, 2 us limit).
A 20 ns step limit removed the second case, so these waveforms are not a property of the circuit.
The decision bench therefore runs gear integration at trtol=0.3, with which the second case decided correctly and 16 samples at each corner gave no wrong decision at either step limit.
The whole-circuit benches still use ngspice's defaults, and a calibration there can lose a decision the same way.
