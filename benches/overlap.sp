* ringstore switch drive: q and qb, and the switch gates they reach, at every change
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/overlap.spice
.tran 5p {tstop} 0 0.1n

.control
set num_threads=1
save v(xdut.q) v(xdut.qb) v(xdut.gd) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5)
run
set wr_singlescale
set wr_vecnames
wrdata overlap.dat v(xdut.q) v(xdut.qb) v(xdut.gd) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5)
.endc
.end
