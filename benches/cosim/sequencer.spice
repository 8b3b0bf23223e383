* the sequencer, co-simulated in Icarus between bridges
* The sequencer's outputs come 0.4 ns after its clock edge, as a flip-flop and an output buffer would,
* and reach the IP through kit buffers.
aseq_in [rst_n bx run range_sel read_req trim_rst_n trim_load trim_data]
+ [d_rst_n d_bx d_run d_range_sel d_read_req d_trim_rst_n d_trim_load d_trim_data] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

aseq [d_clk d_rst_n d_bx d_run d_range_sel d_read_req d_trim_rst_n d_trim_load d_trim_data]
+ [d_range d_clr_n d_pre7_n d_pre6_n d_pre5_n d_pre4_n d_pre3_n d_pre2_n d_pre1_n d_pre0_n
+ d_wsel7 d_wsel6 d_wsel5 d_wsel4 d_wsel3 d_wsel2 d_wsel1 d_wsel0
+ d_rsel7 d_rsel6 d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0
+ d_rrst_n d_ren d_sample_reset d_sample_signal d_busy d_bx_error
+ d_trim7_4 d_trim7_3 d_trim7_2 d_trim7_1 d_trim7_0 d_trim6_4 d_trim6_3 d_trim6_2 d_trim6_1 d_trim6_0
+ d_trim5_4 d_trim5_3 d_trim5_2 d_trim5_1 d_trim5_0 d_trim4_4 d_trim4_3 d_trim4_2 d_trim4_1 d_trim4_0
+ d_trim3_4 d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+ d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0 d_trim0_4 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0
+ d_trim_out] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"] delay=0.4n

* CLR, PRE and RRST arrive inverted, so that the operating point has them at VDD as after reset
aseq_high [d_clr_n d_pre7_n d_pre6_n d_pre5_n d_pre4_n d_pre3_n d_pre2_n d_pre1_n d_pre0_n d_rrst_n]
+ [s_clr s_pre7 s_pre6 s_pre5 s_pre4 s_pre3 s_pre2 s_pre1 s_pre0 s_rrst] to_level_inverted
.model to_level_inverted dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p

aseq_out [d_range d_wsel7 d_wsel6 d_wsel5 d_wsel4 d_wsel3 d_wsel2 d_wsel1 d_wsel0
+ d_rsel7 d_rsel6 d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0
+ d_ren d_sample_reset d_sample_signal d_busy d_bx_error]
+ [s_range s_wsel7 s_wsel6 s_wsel5 s_wsel4 s_wsel3 s_wsel2 s_wsel1 s_wsel0
+ s_rsel7 s_rsel6 s_rsel5 s_rsel4 s_rsel3 s_rsel2 s_rsel1 s_rsel0
+ s_ren s_sample_reset s_sample_signal s_busy s_bx_error] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* trim codes, channel k bit b on s_trim{k}_{b}, and the chain's serial output
aseq_trim [d_trim7_4 d_trim7_3 d_trim7_2 d_trim7_1 d_trim7_0 d_trim6_4 d_trim6_3 d_trim6_2 d_trim6_1 d_trim6_0
+ d_trim5_4 d_trim5_3 d_trim5_2 d_trim5_1 d_trim5_0 d_trim4_4 d_trim4_3 d_trim4_2 d_trim4_1 d_trim4_0
+ d_trim3_4 d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+ d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0 d_trim0_4 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0
+ d_trim_out]
+ [s_trim7_4 s_trim7_3 s_trim7_2 s_trim7_1 s_trim7_0 s_trim6_4 s_trim6_3 s_trim6_2 s_trim6_1 s_trim6_0
+ s_trim5_4 s_trim5_3 s_trim5_2 s_trim5_1 s_trim5_0 s_trim4_4 s_trim4_3 s_trim4_2 s_trim4_1 s_trim4_0
+ s_trim3_4 s_trim3_3 s_trim3_2 s_trim3_1 s_trim3_0 s_trim2_4 s_trim2_3 s_trim2_2 s_trim2_1 s_trim2_0
+ s_trim1_4 s_trim1_3 s_trim1_2 s_trim1_1 s_trim1_0 s_trim0_4 s_trim0_3 s_trim0_2 s_trim0_1 s_trim0_0
+ s_trim_out] to_level
