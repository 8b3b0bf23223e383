* ringstore range change: the first write after each change against a settled one
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/rangestep.spice
* a step of up to 2 ns across the flat holds between edges; the truncation error sets it at each edge
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(xdut.h0)
run
set wr_singlescale
set wr_vecnames
wrdata rangestep.dat v(xdut.h0)
.endc
.end
