* ringstore hold crosstalk: channel 0 held while channels 1 to 7 are written at full scale
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/xtalk.spice
* a step of up to 2 ns across the flat holds between edges; the truncation error sets it at each edge
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(xdut.h0)
run
set wr_singlescale
set wr_vecnames
wrdata xtalk.dat v(xdut.h0)
.endc
.end
