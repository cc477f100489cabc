Second operating point of the whole part
========================================

A plain operating point of the analog top at typical, 3.0 V and 37 C found VG at 0.455 V and VREF at 2.94 V, with B 133 mV above A.
With the mirror fully on, the tail current lifts the OTA load diodes to 1.85 V, the input pair runs out of drain headroom and the OTA loses its gain, so the state holds itself.
The same netlist started from a 100 us VBAT ramp reached VREF of 1.228 V and 163 nA, so the fault is in the operating-point search of the benches that start from it, and a reachable latch in the circuit is not excluded by that run.
The calibrate, loop and noise benches now give ngspice a .nodeset near the running state, which found VREF of 1.2283 V.
The OTA itself is being reworked so that the high-current state leaves by itself; until then every start-up run must show the part reaching its window.
