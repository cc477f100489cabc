Calibration logic never reset at time zero
==========================================

In the first calibrate run at typical, VREF moved by 57 mV between the operating point and START, before any calibration.
RST_N was low from time zero, which Icarus never sees as a falling edge, so every register stayed unknown, and the XSPICE bridges drove unknown outputs at half of VDIG into the level shifters.
The benches now pulse RST_N low from 2 to 10 us, and the output bridge maps an unknown to low, the meaning of every control line before reset.
The same run showed that a co-simulated Icarus model cannot be run again after an ngspice reset, so the mismatch-free pass and the power-up cases run as separate simulations from the command benches.
