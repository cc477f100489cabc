Second operating point at high core current
===========================================

A plain operating point of the analog top at the typical and fast_hot corners found a state with VG near 0.5 V and 2 to 5 uA of VBAT current, in which the large tail current drives the NMOS load diodes up to the tail node, the input pair loses its drain headroom, and the OTA output stays low.
A clamp of two NMOS diodes in series on each load node removed the state at the typical corner, but a device run showed it drawing 3.7 nA at 0.9 V at fast_hot, a third of the load current, so it was dropped.
A PMOS clamp from each load node to VSS with its gate on OUT conducts only when OUT falls more than a threshold below the load node, below about 0.2 V at fast_hot, which happens in the high-current state but not in operation.
With the clamp body on VBAT, the body effect raised its threshold so far that the fast_hot operating point still failed, so each clamp has its own well on its load node.
The operating point of the analog top now finds VREF at 1.229, 1.231 and 1.226 V at typical, slow_cold and fast_hot, also when started from the high-current state.
Pulled into that state by a transient source for 200 us, the part is back within 1% about 1.5 ms after release at the typical corner, but at fast_hot VG climbs only 0.02 to 0.05 V per ms and VREF was still 4.09 V 12 ms after release, so the clamp removes the equilibrium there without making the exit fast.
