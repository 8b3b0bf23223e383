* ringstore hold crosstalk: channel 0 held while channels 1 to 7 are written at full scale
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/xtalk.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(xdut.h0)
run
set wr_singlescale
set wr_vecnames
wrdata xtalk.dat v(xdut.h0)
.endc
.end
