Comparator ready signal ahead of the decision
=============================================

RDY was first taken from an exclusive-or of the latch outputs ON and OP, and in the slow-tail version it rose while the falling output was still on its tail-limited slew, before DEC had changed (deck ck_tt.spice, DEC about 1 ns after RDY).
The inverters after ON and OP had their threshold near the middle of VBAT, so they could also fire on the common droop of both outputs before regeneration.
The inverters are now skewed to a low threshold, a small NMOS on each output pulls it to ground once its inverter has switched, only while strobed, and RDY is taken from a done latch through a chain with weak pull-downs into gate loads.
DEC now leads RDY by 8 ns at fast_hot, 13 ns at typical and 19 ns at slow_cold.
