* ringstore trim DAC: channel 0 steps each bit and the full code while channel 1 holds a result
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/trim.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(xdut.h0) v(xdut.h1) v(s_pre0)
run
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(xdut.h0) v(xdut.h1) v(s_pre0)
.endc
.end
