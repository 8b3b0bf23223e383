* ringstore linearity: one channel through the buffer, 16 intervals per range
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/linearity.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(out)
.endc
.end
