Amplifier stand-in clamp in the core bench
==========================================

The first core bench drove VG from an unclamped voltage-controlled source, which pulled VG below ground at low supply.
The supply sweep at typical (deck core_typical.spice) then held VREF at 1.2295 V with VBAT at only 1.3 V, because the mirror ran in triode with more than 1.3 V of gate drive.
This hid the real headroom limit of the core.
The stand-in output is now clamped between 0.2 V and VBAT, about the swing of the OTA output, and the supply at which VREF falls 1 mV is now 1.43 V at typical and 1.49 V at slow_cold.
