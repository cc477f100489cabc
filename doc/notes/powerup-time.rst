Power-up cases against signoff's time-out
=========================================

The powerup bench ran its four cases in one command at typical: the slow battery ramp took 20 minutes, START on READY 9 minutes, and signoff stopped the command at its 30-minute limit during the reset case, so CI ended with SIGNOFF FAIL.
Each case was judged against the VREF of the slow-ramp case, so no case could pass without the longest one.

The time went into clock edges, each a breakpoint, rather than into the events of the cases.
On the 20 ms ramp the clock ran from 3.8 ms, and its 600 counted edges went on to 22 ms, although DONE rose at 15.7 ms and gated the clock off.
READY rises at about 15.4 ms there, when VBAT passes its supply trip, and the run went on to 28 ms.

Each case is now its own bench, judged against a DC trim search of the corner in its own command.
The slow ramp's clock starts at 14 ms with START already pending, and its 170 edges end at 19.2 ms.
A first cut ended the run at 20 ms, where the ramp ends, and read VREF 0.7 mV above the trimmed part, so the run goes on to 23 ms, where it reads 1.23004 V.
START on READY keeps its clock from 50 us, with 120 edges to 3.7 ms against DONE at 2.83 ms, and ends at 7 ms.
The reset and the logic-rail cases end at 6 ms, 3.5 ms after READY.
A calibrated case fails when DONE does not rise at least 2.5 ms before its end.

At typical every case ends at the trimmed VREF of 1.23004 V, code 32.
On one core the slow ramp took 290 s (462 s with its clock from 12 ms and 400 edges), START on READY 324 s, the reset case 76 s and the logic-rail case 53 s, each with 10 to 14 s more for its trim search.
