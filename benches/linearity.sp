* ringstore linearity: one channel through the buffer, 16 intervals per range
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/linearity.spice
* a step of up to 2 ns across the flat holds between edges; the truncation error sets it at each edge
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(out)
.endc
.end
