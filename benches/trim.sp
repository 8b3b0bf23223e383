* ringstore trim DAC: channel 0 steps each bit and the full code while channel 1 holds a result
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/trim.spice
* a step of up to 2 ns across the flat holds between edges; the truncation error sets it at each edge
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(xdut.h0) v(xdut.h1) v(s_pre0)
run
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(xdut.h0) v(xdut.h1) v(s_pre0)
.endc
.end
