* ringstore droop: two held channels for 5 us with the read bus high, two with it low
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/droop.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(xdut.h0) v(xdut.h1) v(xdut.h2) v(xdut.h3)
run
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(xdut.h0) v(xdut.h1) v(xdut.h2) v(xdut.h3)
.endc
.end
