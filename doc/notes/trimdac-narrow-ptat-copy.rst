Narrow PTAT copies in the trim DAC
==================================

The first trim DAC took its PTAT share and its PNP bias from 0.42 um wide PMOS copies of the mirror gate VG.
The DAC temperature run at the typical corner (codes 0 and 63 at 0, 37 and 70 C) showed the step falling by 17% from 0 to 70 C, and a device run showed why: a narrow copy does not keep its current ratio to a wide mirror unit over temperature, so it is not PTAT.
Against the final mirror unit of 14 devices of 4.5 um by 20 um, a copy of the same stack at 2 um rises 18% from 0 to 70 C where the unit rises 26%, and one at 0.42 um rises only 7.5%.
The PTAT share is now a stack of 56 devices of 2 um, the VBE/R share was sized against that smaller slope, and block_ota_dac gives a step within 0.9% over 0 to 70 C.
The same narrow-width effect made a 1 um unit carry five times the current per width of a 12 um reference diode, so the reference diode is now built from the same 1 um units as the DAC.
