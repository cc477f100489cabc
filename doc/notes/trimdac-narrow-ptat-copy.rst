Narrow PTAT copies in the trim DAC
==================================

The first trim DAC took its PTAT share and its PNP bias from 0.42 um wide PMOS copies of the mirror gate VG.
The DAC temperature run at the typical corner (block_ota_dac at 0, 37 and 70 C) showed the DAC step falling by 17% from 0 to 70 C, and a device run showed why: the current ratio of a 0.42 um copy to a 15 um mirror unit falls from 5.1 to 3.8 over 0 to 70 C, so the narrow copy is not PTAT.
Copies of 8 um or more hold the ratio within 0.5%, so the PTAT share now comes from a stack of 24 devices of 8 um by 20 um.
The same narrow-width effect made a 1 um unit carry five times the current per width of a 12 um reference diode, so the reference diode is now built from the same 1 um units as the DAC.
