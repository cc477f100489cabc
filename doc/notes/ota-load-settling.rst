Load area against code settling
===============================

A trial code moves DAC current between DP and DN at the start of CLK high, and what is left of the step when CLK falls is integrated with the decision.
The settling run (code 16 switched at mid-scale, output held at VG, inputs shorted) measured the share of the step still on the output, averaged over the 15.26 us integration.
Loads of six W 1 L 20 NMOS devices and a PMOS mirror of six W 0.5 L 20 gave 1.00 mV of offset (sigma, 64 seeds) but left 1.7% of the step at typical and 2.4% at slow_cold, about 0.4 LSB on the second decision.
The node voltages showed PM, the second pole on the DN path, settling with about 3.5 us, and each added L 20 device cost some 0.4% of residual.
In strong inversion a load's share of the offset falls as 1/L at any width, while its node time constant grows with the square root of W and with L to the power 1.5, so the loads are now five devices of W 0.7 (NMOS) and W 0.5 (PMOS), L 100 in all.
In that run the residual is 0.32% at typical and 0.49% at slow_cold, the offset 1.20 mV over 64 seeds, and the offset row gives 1.05 mV over its 16 samples with the final DAC.
