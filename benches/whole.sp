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
.endc
.end
