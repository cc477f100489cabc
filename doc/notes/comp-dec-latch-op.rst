Comparator decision latch in the operating point
================================================

The NOR latch that held DEC had no defined state at DC, and the operating point of the comparator alone with CLK low (deck dbg6.spice, typical) settled with DEC and its complement both at 1.42 V, drawing 53 uA from VBAT.
A transient started from that point keeps the current until the first strobe, which would spoil any supply current taken with the clock stopped.
The latch now has a third input that clears DEC while CLK is low, so DEC is valid from the decision until CLK falls and the latch has one state at DC.
The comparator then draws about 0.1 nA at the operating point.
