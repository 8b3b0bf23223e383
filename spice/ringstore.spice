* ringstore top level
.include build/isrc.spice
.include build/steer.spice
.include build/rsff.spice
.include build/holdarray.spice
.include build/readout.spice

.subckt ringstore VDD VSS VDDR IREF RANGE START STOP CLR
+ PRE0 PRE1 PRE2 PRE3 PRE4 PRE5 PRE6 PRE7
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+ RRST REN OUT

* source, flip-flop, switches
xisrc VDD VSS IREF RANGE a ibuf isrc
xrsff VDD VSS START STOP CLR q qb rsff
xsteer VDD VSS a gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7 steer

* select, precharge and hold capacitors
xhold VDD VSS q qb WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7
+ PRE0 PRE1 PRE2 PRE3 PRE4 PRE5 PRE6 PRE7
+ gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7 holdarray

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
.ends ringstore
