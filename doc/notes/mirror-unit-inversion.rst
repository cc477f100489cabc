Mirror unit inversion level
===========================

The first mirror unit, six pfet_g5v0d10v5 of W 10 and L 20 in series, was sized from a textbook specific current and was meant to run at an inversion coefficient near 3 at 12.5 nA.
The unit sweep at typical and 37 C (deck up_3.spice) gave gm/ID of 13.4 per volt against 21.1 per volt deep in weak inversion, which is an inversion coefficient of about 0.9.
The specific current of the series stack is some three times higher than assumed, so the unit sat in weak inversion with a higher gm/ID and a worse current match for its area.
The unit was changed to 14 devices of W 4.5 and L 20 in series, which keeps 1260 um2 a unit and measures an inversion coefficient of about 2.9 (deck up2_0.spice).
