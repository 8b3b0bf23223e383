* ringstore testbench fixture
* supplies; the input drivers have their own so that power counts the IP alone
* vdd_step lifts VDD at vdd_step_at (seconds); only the supply-sensitivity stimulus sets them
.param vdd_step=0 vdd_step_at=1
vvdd VDD 0 PWL(0 {vdd} {vdd_step_at} {vdd} {vdd_step_at + 1e-9} {vdd + vdd_step})
vvddr VDDR 0 {vddr}
vdrv vdrv 0 {vdd}

* reference current with a finite source impedance
iref VDD IREF 10u
rref VDD IREF 10Meg

* digital inputs through kit buffers
xb_range RANGE s_range vdrv 0 sg13g2_buf_1
xb_start START s_start vdrv 0 sg13g2_buf_1
xb_stop STOP s_stop vdrv 0 sg13g2_buf_1
xb_clr CLR s_clr vdrv 0 sg13g2_buf_1
xb_rrst RRST s_rrst vdrv 0 sg13g2_buf_1
xb_ren REN s_ren vdrv 0 sg13g2_buf_1
xb_pre0 PRE0 s_pre0 vdrv 0 sg13g2_buf_1
xb_pre1 PRE1 s_pre1 vdrv 0 sg13g2_buf_1
xb_pre2 PRE2 s_pre2 vdrv 0 sg13g2_buf_1
xb_pre3 PRE3 s_pre3 vdrv 0 sg13g2_buf_1
xb_pre4 PRE4 s_pre4 vdrv 0 sg13g2_buf_1
xb_pre5 PRE5 s_pre5 vdrv 0 sg13g2_buf_1
xb_pre6 PRE6 s_pre6 vdrv 0 sg13g2_buf_1
xb_pre7 PRE7 s_pre7 vdrv 0 sg13g2_buf_1
xb_wsel0 WSEL0 s_wsel0 vdrv 0 sg13g2_buf_1
xb_wsel1 WSEL1 s_wsel1 vdrv 0 sg13g2_buf_1
xb_wsel2 WSEL2 s_wsel2 vdrv 0 sg13g2_buf_1
xb_wsel3 WSEL3 s_wsel3 vdrv 0 sg13g2_buf_1
xb_wsel4 WSEL4 s_wsel4 vdrv 0 sg13g2_buf_1
xb_wsel5 WSEL5 s_wsel5 vdrv 0 sg13g2_buf_1
xb_wsel6 WSEL6 s_wsel6 vdrv 0 sg13g2_buf_1
xb_wsel7 WSEL7 s_wsel7 vdrv 0 sg13g2_buf_1
xb_rsel0 RSEL0 s_rsel0 vdrv 0 sg13g2_buf_1
xb_rsel1 RSEL1 s_rsel1 vdrv 0 sg13g2_buf_1
xb_rsel2 RSEL2 s_rsel2 vdrv 0 sg13g2_buf_1
xb_rsel3 RSEL3 s_rsel3 vdrv 0 sg13g2_buf_1
xb_rsel4 RSEL4 s_rsel4 vdrv 0 sg13g2_buf_1
xb_rsel5 RSEL5 s_rsel5 vdrv 0 sg13g2_buf_1
xb_rsel6 RSEL6 s_rsel6 vdrv 0 sg13g2_buf_1
xb_rsel7 RSEL7 s_rsel7 vdrv 0 sg13g2_buf_1

* the trim lines' drivers come with each stimulus, because most benches hold them still

* the IP and its pad load
xdut VDD 0 VDDR IREF RANGE START STOP CLR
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
+ ringstore
cpad OUT 0 2p

