Trim code with the extracted core
=================================

The calibrate bench was run at typical on the mismatch-free part with the three core cells taken from their extracted layouts, and once more with the schematics (signoff sim, calibrate, 10 us step limit).
VREF before the trim was 1.2286 V in both runs, but the first drawing trimmed to code 58 and 1.1450 V, against code 31 and 1.2312 V on the schematics.
In that drawing the straps of the input pair ran in the same order at both ends of the array, so DN coupled 11.2 fF to INP against 3.1 fF from DP to INN, and the resistor row joined B to R1 through a track over 23 units while A had a bare stub.
The right end of the pair now swaps the straps of the two sides, which makes every coupling of DP and DN, and of INP and INN, equal, and R2a and R2b end on the units beside R1, so A and B carry 1.9 fF and 3.2 fF.
The extracted core then trims to code 40 and 1.2043 V, inside the typical window.

The rest of the difference was located by editing the extracted netlist.
Without any wiring capacitance on the pair the extracted core trims to code 31 (1.2312 V), and without only the couplings of INP and INN to code 30.
Waveforms of the first 300 us, run again with a 1 us step limit, show OUT - CREF between -25 and -360 mV at the strobes and decisions that do not follow its sign, because the comparator's threshold lies tens of millivolts below CREF.
DEC is high for only 30 to 130 ns at each decision.
With this step limit the extracted pair trims to code 28 and the pair without wiring capacitance to code 29.
The code therefore follows the simulator's step more than the layout.
While the comparator decides on its kick, a few femtofarads at the OTA inputs can move the code by several steps.
The symmetric straps are kept, and the shift stays open with the comparator rows in the pending list.
