* ringstore range change: the first write after each change against a settled one
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/rangestep.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(xdut.h0)
run
set wr_singlescale
set wr_vecnames
wrdata rangestep.dat v(xdut.h0)
.endc
.end
