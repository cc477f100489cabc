Latch inputs inside the rails and a delayed capture
===================================================

Failure
-------

The comparator reset its latch inputs YP and YN to VBAT during equalize, and set one of two capture latches from the first latch output to pass its inverter.
At slow_cold sample 13 the bit-3 strobe came with OUT 88 mV above CREF and decided low, with YP at 2.99 V on a 2.4 V battery, and at fast_hot sample 16 both capture latches set at the bit-2 strobe, so the search ended at 478 uV.
The note on the capture on the common droop has the waveforms.

Cause
-----

YP and YN are the far plates of the offset storage capacitors, so they follow the preamplifier's outputs DA and DB.
The free output of the preamplifier, whose cross-coupled load sources current into it while its input device is off, rises to VBAT, and a swing of about a volt above the equalize level put the latch input above VBAT, where only the reset switch's junction held it.
Both input devices of the StrongARM latch were then fully on, both outputs drooped together, and at 2.4 V and 0 C the droop passes through the whole window in which a static gate on VBAT switches.
A capture set by the first output through a threshold therefore followed the droop and not the input.

Fix
---

The latch inputs are reset through NMOS switches on EQ to VR, the gate of a long NMOS diode (W 0.42, L 20) fed with about 50 nA from NR, so VR is about 0.1 V above an NMOS threshold and exists only during calibration.
A pair of diode-connected PMOS devices across DA and DB, each in its own well, bounds the preamplifier's differential swing to about a PMOS threshold, so the free output stays below VBAT.
The capture latches are enabled by CAPEN, which rises once a 50 fF capacitor, precharged to VBAT while STROBE is low, has been discharged by about 50 nA from NR to a PMOS threshold below VBAT.
That delay does not depend on VBAT, and it lies well after the latch has resolved, so the capture reads outputs that are already at the rails, and neither capture latch can be set by the droop.
The capture latches are held cleared by CEB, the inverted enable, until then (see the note on capture latches set together without input).

A first cut fed VR with 25 nA through a diode of W 0.5 and L 8.
At fast_hot the 100 uV strobes then took 373 ns to resolve, with the latch inputs near 0.5 V, and the capture came only 2.7 times the resolution after the strobe.
With the longer diode and twice the current, VR rose from 0.91 to 1.08 V at slow_cold, and the slowest resolution at fast_hot is 183 ns.

A second cut still let STR fall as fast as before when EQ rose.
The input switches, whose sources sit at VR, conduct only once EQ is about an NMOS threshold above VR, later than STR falls, so the latch reset lifted the higher input by about 0.3 V before its switch held it (YN from 1.76 to 2.05 V at slow_cold, and 2.10 V in sample 3), after the decision had been captured.
MSTRE, which pulls STR down on EQ, is now a weak W 0.42 and L 8 device, so the latch resets some tens of ns after the switches conduct, and the highest input at slow_cold fell to 1.83 V.

Result
------

The decision bench, mismatch-free, at both step limits, gave no wrong decision and these figures, with the capture latches held cleared until CAPEN:

.. list-table::
   :header-rows: 1

   * - Corner
     - Latch inputs
     - Slowest resolution
     - Capture delay
     - Ratio
     - Handshake
   * - typical
     - 0.65 to 1.72 V
     - 164 ns
     - 1.19 us
     - 7.2
     - 110 ns
   * - slow_cold
     - 0.75 to 1.83 V
     - 154 ns
     - 1.57 us
     - 10.2
     - 164 ns
   * - fast_hot
     - 0.56 to 1.67 V
     - 183 ns
     - 1.03 us
     - 5.6
     - 76 ns

RDY now rises about 1.2 to 1.7 us after STROBE instead of about 0.2 us, which leaves the new trial code 13.5 us of equalize.
The mismatch-free calibrate bench with this comparator ended at code 32 at every corner, with 24, 14 and 111 uV of residual offset at typical, slow_cold and fast_hot.
