* ringstore droop: two held channels for 5 us with the read bus high, two with it low
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/droop.spice
* The holds are quiet for microseconds, so the step may grow to 5 ns there: at ff_hot that moved the
* droop figure by 0.4 uV and ran 3.3 times faster than a 0.5 ns maximum step.
.tran 20p {tstop} 0 5n

.control
set num_threads=1
save v(xdut.h0) v(xdut.h1) v(xdut.h2) v(xdut.h3)
run
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(xdut.h0) v(xdut.h1) v(xdut.h2) v(xdut.h3)
.endc
.end
