Cost of the decision bench
==========================

The decision bench ran the OTA with its trim DAC, the core mirror, the hold cell, the comparator and the level shifters, about 780 kit devices, through six strobes at each of two step limits.
At slow_cold, mismatch-free, its operating point took 6.3 s, the transient at the 2 us limit 87 s (4125 accepted and 1614 rejected points) and the one at 0.2 us 121 s, read with ngspice's rusage while other runs shared the machine.
The same deck cut at 70 us, two runs at a time, took these transient times:

.. list-table::
   :header-rows: 1

   * - Deck
     - Operating point
     - Transient to 70 us
   * - as it was
     - 16.3 s
     - 63.5 s
   * - core mirror as one diode unit and bench currents
     - 16.8 s
     - 31.9 s
   * - trim DAC as two bench sources
     - 26.4 s
     - 7.8 s
   * - both
     - 1.3 s
     - 4.7 s

The number of points hardly changed (1499 to 1583 accepted), so the cost is in each point, and the trim DAC, with its unit stacks and behavioural reference resistors, took about four fifths of it.
A decision at a fixed code sees the DAC only as two currents into the load nodes, so the bench now holds the OTA pair and load with 32 units of about 37 pA on each load node from bench sources, and the core mirror as five of its units on VG: the diode at the core's 12.5 nA, one into the replica and three into the OTA tail.
The bench now strobes twelve times at each step limit (371 us a run), and a run takes 84 to 99 s of analysis on one core at the three corners, against about 135 to 215 s for the six strobes before.
