Levels of the DAC on the OTA
============================

An operating point of the OTA and DAC for each code, through a DC sweep of the code lines, needed gmin stepping at every point and took about 1.3 s a code, 4 minutes a temperature.
One weak-inversion PMOS feeding DP was enough to make Newton fail from the previous point, while an ideal current source of the same value was not, whatever the tolerances.
The bench therefore steps the codes in one transient, 40 us a code, holds OUT at a copy of VG and reads each level as the output current over the transconductance from two probe intervals.
With trapezoidal integration the output current rang by about 1 nA on settled node voltages, so the run uses gear integration and fails when a level still moves by more than 5% of a step over the last 5 us of its interval.
One sample's first operating point sent the voltage of a poly body out of range and voided the run, so the bench starts from a hint on VG, the tail and the load nodes with 400 iterations allowed.
From that hint, operating points at nine codes at 37 C agree with the transient levels within 1 uV, 0.5% of a step, but at 0 C each still needs gmin stepping, which is why the bench stays a transient of about 23 s a temperature.
