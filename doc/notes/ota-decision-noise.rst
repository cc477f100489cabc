Decision noise estimate
=======================

The .noise run of the OTA in calibration, with HALF high as during the search, reported a contribution of nan from the NMOS of the HALF inverter, which is fully on with HALF at VBAT.
The bench runs with HALF low instead, where that NMOS is off; the half unit only changes side, and no device then reports a negative or undefined contribution at any corner.
The per-device list also showed that the bodies of the res_xhigh_po units make no noise in ngspice, only their heads, so the bench adds the thermal noise of the DAC resistor, the limit bias and the bypass as currents across each chain, referred to the input through AC runs.
An ideal 1 Gohm resistor checked this way gave 5.27 nV against 5.14 nV from .noise.
The estimate is 241, 250 and 227 uV at 4 sigma at typical, slow_cold and fast_hot, against 275 uV.
Of the 60 uV rms at typical the pair gives 30 uV, the NMOS loads 46 uV, the PMOS mirror 23 uV, the DAC units 8 uV and the resistors 0.2 uV.
