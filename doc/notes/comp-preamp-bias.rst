Preamplifier bias drifting during integration
=============================================

The preamplifier tail was first a copy of a PMOS on VGR mirrored into NMOS.
VGR settles with a time constant of about 4 us after each equalize, because the replica diode drives several pF of gate, so the tail current drifted during the integration, and with the stored output offset of 131 mV (typical, sample 1) that drift moved the preamplifier's differential output by about 9 mV in 12 us, about 1 mV at OUT.
The tail is now a copy of NR, the NMOS diode of the replica current inside the hold cell, which is quiet and is pulled to VSS while HOLD is low, so the preamplifier also needs no switch of its own.
A current source hung on NR for a release delay kicked NR through its drain at every EQ edge and moved both preamplifier outputs by 60 to 80 mV over the integration, so nothing else is connected to NR.
