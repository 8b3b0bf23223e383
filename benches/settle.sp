* ringstore read settling: reset-level, full-scale and over-range reads
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/settle.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out)
.endc
.end
