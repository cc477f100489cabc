OTA offset from the mirrors
===========================

The first OTA used NMOS loads of three 20 um devices in series and a PMOS mirror of two.
The offset run over 32 mismatch seeds at the typical corner gave about 1.8 mV sigma, close to the 2 mV budget, because the four NMOS stacks and the two PMOS stacks contributed more than the input pair.
In strong inversion a mirror's share of the input-referred offset falls as 1/L at any width, so both the loads and the PMOS mirror are now four devices of 1 um by 20 um in series, which brought the offset to about 1.6 mV sigma and the DC gain from 58 dB to 64 dB.
