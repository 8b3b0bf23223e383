* ringstore whole converter with its sequencer: eight channels per range written and read back
* Every node is saved, so the same run gives the largest voltage across each lv device.
.include spice/ringstore.spice
.include benches/fixture.spice
.include benches/cosim/sequencer.spice
.include build/stim/whole.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
set filetype=binary
save all
run
write whole.raw
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(out) v(s_range) v(s_clr) v(s_sample_reset) v(s_sample_signal) v(s_bx_error)
+ v(s_wsel0) v(s_wsel1) v(s_wsel2) v(s_wsel3) v(s_wsel4) v(s_wsel5) v(s_wsel6) v(s_wsel7)
+ v(s_rsel0) v(s_rsel1) v(s_rsel2) v(s_rsel3) v(s_rsel4) v(s_rsel5) v(s_rsel6) v(s_rsel7)
+ v(trim0_0) v(trim0_1) v(trim0_2) v(trim0_3) v(trim0_4)
+ v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4)
+ v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3) v(trim2_4)
+ v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4)
+ v(trim4_0) v(trim4_1) v(trim4_2) v(trim4_3) v(trim4_4)
+ v(trim5_0) v(trim5_1) v(trim5_2) v(trim5_3) v(trim5_4)
+ v(trim6_0) v(trim6_1) v(trim6_2) v(trim6_3) v(trim6_4)
+ v(trim7_0) v(trim7_1) v(trim7_2) v(trim7_3) v(trim7_4)
.endc
.end
