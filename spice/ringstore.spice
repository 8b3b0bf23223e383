* ringstore top level
.include build/isrc.spice
.include build/steer.spice
.include build/rsff.spice
.include build/holdarray.spice
.include build/readout.spice
.include build/trimdac.spice

.subckt ringstore VDD VSS VDDR IREF RANGE START STOP CLR
+ PRE0 PRE1 PRE2 PRE3 PRE4 PRE5 PRE6 PRE7
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+ RRST REN OUT
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4
+ TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4
+ TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4
+ TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4

* source, flip-flop, switches
xisrc VDD VSS IREF RANGE a ibuf isrc
xrsff VDD VSS START STOP CLR q qb rsff
xsteer VDD VSS a gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7 steer

* select, precharge and hold capacitors
xhold VDD VSS q qb WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7
+ PRE0 PRE1 PRE2 PRE3 PRE4 PRE5 PRE6 PRE7
+ gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7
+ pre_late0 pre_late1 pre_late2 pre_late3 pre_late4 pre_late5 pre_late6 pre_late7 holdarray

* pedestal trim, one DAC a channel, timed by its precharge driver
xtrim0 VDD VSS pre_late0 TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 h0 trimdac
xtrim1 VDD VSS pre_late1 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 h1 trimdac
xtrim2 VDD VSS pre_late2 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 h2 trimdac
xtrim3 VDD VSS pre_late3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 h3 trimdac
xtrim4 VDD VSS pre_late4 TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 h4 trimdac
xtrim5 VDD VSS pre_late5 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 h5 trimdac
xtrim6 VDD VSS pre_late6 TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 h6 trimdac
xtrim7 VDD VSS pre_late7 TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 h7 trimdac

* read multiplexer and follower
xread VDD VDDR VSS REN RRST RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+ h0 h1 h2 h3 h4 h5 h6 h7 ibuf OUT readout

* estimated wiring between blocks, until the top level is drawn
cw_a a VSS 10f
cw_q q VSS 10f
cw_qb qb VSS 10f
cw_gd gd VSS 5f
cw_g0 g0 VSS 5f
cw_g1 g1 VSS 5f
cw_g2 g2 VSS 5f
cw_g3 g3 VSS 5f
cw_g4 g4 VSS 5f
cw_g5 g5 VSS 5f
cw_g6 g6 VSS 5f
cw_g7 g7 VSS 5f
cw_h0 h0 VSS 10f
cw_h1 h1 VSS 10f
cw_h2 h2 VSS 10f
cw_h3 h3 VSS 10f
cw_h4 h4 VSS 10f
cw_h5 h5 VSS 10f
cw_h6 h6 VSS 10f
cw_h7 h7 VSS 10f
cw_ibuf ibuf VSS 20f
cw_pre_late0 pre_late0 VSS 5f
cw_pre_late1 pre_late1 VSS 5f
cw_pre_late2 pre_late2 VSS 5f
cw_pre_late3 pre_late3 VSS 5f
cw_pre_late4 pre_late4 VSS 5f
cw_pre_late5 pre_late5 VSS 5f
cw_pre_late6 pre_late6 VSS 5f
cw_pre_late7 pre_late7 VSS 5f
.ends ringstore
