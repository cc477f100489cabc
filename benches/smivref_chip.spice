* smivref with its calibration logic in co-simulation, as a bench fixture

.subckt smivref_chip VBAT VSS VDIG VREF CLK RST_N START READY DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

xanalog VBAT VSS VDIG VREF HOLD_B SHORT_B EQ_B STROBE_B
+ DAC0_B DAC1_B DAC2_B DAC3_B DAC4_B DAC5_B READY DEC RDY smivref_analog

* logic inputs
xbuf_dec DEC VSS VSS VDIG VDIG DEC_B sky130_fd_sc_hd__buf_1
xbuf_rdy RDY VSS VSS VDIG VDIG RDY_B sky130_fd_sc_hd__buf_1
ain [CLK RST_N START READY DEC_B RDY_B] [d_clk d_rst_n d_start d_ready d_dec d_rdy] to_logic
* one threshold, because the logic takes a pass through an unknown band as two edges
.model to_logic adc_bridge in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=1e-10 fall_delay=1e-10

alogic [d_clk d_rst_n d_start d_ready d_dec d_rdy]
+ [d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_hold d_short d_eq d_strobe
+ d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] smivref_cal
.model smivref_cal d_cosim simulation="ivlng" sim_args=["smivref_cal.vvp"]

* logic outputs, each through a kit buffer on VDIG
aout [d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_hold d_short d_eq d_strobe
+ d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0]
+ [DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD_L SHORT_L EQ_L STROBE_L
+ DAC5_L DAC4_L DAC3_L DAC2_L DAC1_L DAC0_L] from_logic
* an unknown output reads low, the meaning of every line before the first reset
.model from_logic dac_bridge out_low=0 out_high={vdig} out_undef=0 t_rise=1e-9 t_fall=1e-9

xbuf_hold HOLD_L VSS VSS VDIG VDIG HOLD_B sky130_fd_sc_hd__buf_1
xbuf_short SHORT_L VSS VSS VDIG VDIG SHORT_B sky130_fd_sc_hd__buf_1
xbuf_eq EQ_L VSS VSS VDIG VDIG EQ_B sky130_fd_sc_hd__buf_1
xbuf_strobe STROBE_L VSS VSS VDIG VDIG STROBE_B sky130_fd_sc_hd__buf_1
xbuf_dac0 DAC0_L VSS VSS VDIG VDIG DAC0_B sky130_fd_sc_hd__buf_1
xbuf_dac1 DAC1_L VSS VSS VDIG VDIG DAC1_B sky130_fd_sc_hd__buf_1
xbuf_dac2 DAC2_L VSS VSS VDIG VDIG DAC2_B sky130_fd_sc_hd__buf_1
xbuf_dac3 DAC3_L VSS VSS VDIG VDIG DAC3_B sky130_fd_sc_hd__buf_1
xbuf_dac4 DAC4_L VSS VSS VDIG VDIG DAC4_B sky130_fd_sc_hd__buf_1
xbuf_dac5 DAC5_L VSS VSS VDIG VDIG DAC5_B sky130_fd_sc_hd__buf_1

.ends smivref_chip
