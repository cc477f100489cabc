Start-up delay copy against the real mirror
===========================================

The READY delay copy was first sized against the stand-in core of the start-up deck, whose mirror units were single 2 um by 20 um devices, and gave 1.9 ms there.
With the drawn mirror, units of 14 devices of 4.5 um by 20 um in series, VG sits lower and the same copy carried about a third of a unit, so READY came 0.58 ms after the core current was sensed (deck sr_tt_100u.spice, typical).
The copy is now the same stack of 14 devices at 0.45 um width, a tenth of a unit, and the delay capacitor was raised to three 30 um by 30 um MIM capacitors.
The delay after the sense is now 2.1 ms at typical, 3.1 ms at slow_cold and 1.4 ms at fast_hot.
