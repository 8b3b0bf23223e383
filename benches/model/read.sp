* ringstore model: read gain, from hold nodes started at known levels and read in turn
* ringstore.modelbench fills in the names that start with $ and writes the stimulus. Every block
* that touches a hold node is here, so the read bus shares charge as in the converter; the write
* side idles with the dump switch conducting.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $STIM
vvdd VDD 0 {vdd}
vvddr VDDR 0 {vddr}
vdrv vdrv 0 {vdd}
iref VDD iref 10u
rref VDD iref 10Meg

* read controls through kit buffers
xb_rrst RRST s_rrst vdrv 0 sg13g2_buf_1
xb_ren REN s_ren vdrv 0 sg13g2_buf_1
xb_rsel0 RSEL0 s_rsel0 vdrv 0 sg13g2_buf_1
xb_rsel1 RSEL1 s_rsel1 vdrv 0 sg13g2_buf_1
xb_rsel2 RSEL2 s_rsel2 vdrv 0 sg13g2_buf_1
xb_rsel3 RSEL3 s_rsel3 vdrv 0 sg13g2_buf_1
xb_rsel4 RSEL4 s_rsel4 vdrv 0 sg13g2_buf_1
xb_rsel5 RSEL5 s_rsel5 vdrv 0 sg13g2_buf_1
xb_rsel6 RSEL6 s_rsel6 vdrv 0 sg13g2_buf_1
xb_rsel7 RSEL7 s_rsel7 vdrv 0 sg13g2_buf_1

xisrc VDD 0 iref 0 a ibuf isrc
xsel VDD 0 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 gd g0 g1 g2 g3 g4 g5 g6 g7
+ h0 h1 h2 h3 h4 h5 h6 h7
+ pre_late0 pre_late1 pre_late2 pre_late3 pre_late4 pre_late5 pre_late6 pre_late7 holdarray
xtrim0 VDD 0 pre_late0 0 0 0 0 0 h0 trimdac
xtrim1 VDD 0 pre_late1 0 0 0 0 0 h1 trimdac
xtrim2 VDD 0 pre_late2 0 0 0 0 0 h2 trimdac
xtrim3 VDD 0 pre_late3 0 0 0 0 0 h3 trimdac
xtrim4 VDD 0 pre_late4 0 0 0 0 0 h4 trimdac
xtrim5 VDD 0 pre_late5 0 0 0 0 0 h5 trimdac
xtrim6 VDD 0 pre_late6 0 0 0 0 0 h6 trimdac
xtrim7 VDD 0 pre_late7 0 0 0 0 0 h7 trimdac
xsw VDD 0 a gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7 steer
xread VDD VDDR 0 REN RRST RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+ h0 h1 h2 h3 h4 h5 h6 h7 ibuf OUT readout
cpad OUT 0 2p

* hold levels, VDD down to past full scale
.ic v(h0)={vdd} v(h1)={vdd-0.05} v(h2)={vdd-0.1} v(h3)={vdd-0.15}
.ic v(h4)={vdd-0.2} v(h5)={vdd-0.25} v(h6)={vdd-0.3} v(h7)={vdd-0.35}
* a step of up to 2 ns across the flat holds between edges; the truncation error sets it at each edge
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(out) v(h0) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7)
run
set wr_singlescale
set wr_vecnames
wrdata read.dat v(out) v(h0) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7)
.endc
.end
