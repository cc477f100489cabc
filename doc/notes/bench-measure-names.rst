Measure names that shadow node names
====================================

The first calibrate runs read VREF 2.5 ms after DONE as out of interval, while the same deck found VREF at 3 ms.
A measure named vref replaced the node vector v(vref) with its single value, so every later measure on v(vref) saw a vector of length one.
Measure results now carry names that no node has (vref_end, bit0 to bit5), and a comment in the calibrate script says why.
