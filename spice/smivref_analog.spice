* smivref analog top: core, OTA, hold, comparator, start-up and level shifters

.subckt smivref_analog VBAT VSS VDIG VREF HOLD_D SHORT_D EQ_D STROBE_D
+ DAC0_D DAC1_D DAC2_D DAC3_D DAC4_D DAC5_D READY_D DEC_D RDY_D

* core
xpnp A E8 VSS smivref_pnp
xres VREF A TOP2 B E8 VSS smivref_res
xmirror VBAT VG VREF TOP2 TAIL RPL SNS smivref_mirror

* amplifier; the dac's half step follows the calibration state
xota VBAT VSS VG TAIL INP A OUT DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 HOLD smivref_ota

* offset calibration
xhold VBAT VSS VG OUT A B INP CREF VGR RPL HOLD SHORT EQ NR smivref_hold
xcomp VBAT VSS EQ STROBE OUT CREF NR DEC RDY smivref_comp

xstartup VBAT VSS VG SNS READY A B VREF E8 smivref_startup

* up shifters
xls_hold VBAT VDIG VSS HOLD_D HOLD smivref_lsup
xls_short VBAT VDIG VSS SHORT_D SHORT smivref_lsup
xls_eq VBAT VDIG VSS EQ_D EQ smivref_lsup
xls_strobe VBAT VDIG VSS STROBE_D STROBE smivref_lsup
xls_dac0 VBAT VDIG VSS DAC0_D DAC0 smivref_lsup
xls_dac1 VBAT VDIG VSS DAC1_D DAC1 smivref_lsup
xls_dac2 VBAT VDIG VSS DAC2_D DAC2 smivref_lsup
xls_dac3 VBAT VDIG VSS DAC3_D DAC3 smivref_lsup
xls_dac4 VBAT VDIG VSS DAC4_D DAC4 smivref_lsup
xls_dac5 VBAT VDIG VSS DAC5_D DAC5 smivref_lsup

* down shifters
xls_ready VDIG VSS READY READY_D smivref_lsdn
xls_dec VDIG VSS DEC DEC_D smivref_lsdn
xls_rdy VDIG VSS RDY RDY_D smivref_lsdn

.ends smivref_analog
