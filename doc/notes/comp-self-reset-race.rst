Comparator self-reset ahead of its output latch
===============================================

The first comparator reset its StrongARM latch from its own outputs: a skewed inverter on the falling output set a done latch, which removed the strobe of the latch, and a separate NOR latch was to catch DEC from the same inverter.
The calibrate deck of that circuit at typical, mismatch sample 1, 10 us step limit, was rerun with the comparator nodes saved.
At the MSB strobe, with OUT 292 mV above CREF, ON fell to 1.11 V, the done latch and DEC rose 251 ns after the strobe and RDY 13 ns later, but the logic then released the strobe on RDY, and DEC fell 13 ns after RDY while CLK was still high, because the DEC latch was cleared by its strobe.
At the third, fourth and fifth strobes, with OUT 121 to 243 mV above CREF, ON fell to about 1.0 V and the done latch rose, but DEC never rose: the reset pulled ON back to VBAT before the output latch had taken the decision, RDY still rose 13 ns later, and the register kept three bits that it had to clear (code 30).
Both the capture and the reset were driven from the same raw latch node, so which came first depended on a few ns and on the simulator's step.
The comparator now has capture latches set from the latch outputs and locked once one of them is set, RDY is a delayed copy of the captured flag, the latch is not reset before its strobe falls, and the logic holds the strobe for the whole CLK high phase.
The decision bench then shows DEC settled 76 to 165 ns before RDY over the corners and held until CLK falls.
