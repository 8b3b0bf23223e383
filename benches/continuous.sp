* ringstore continuous writing: each channel written one slot after its previous result was given up
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/continuous.spice
* a step of up to 2 ns across the flat holds between edges; the truncation error sets it at each edge
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(out) v(vdd) v(xdut.h0) v(xdut.h1) v(xdut.h2) v(xdut.h3) v(xdut.h4) v(xdut.h5) v(xdut.h6) v(xdut.h7)
run
set wr_singlescale
set wr_vecnames
wrdata continuous.dat v(out) v(vdd) v(xdut.h0) v(xdut.h1) v(xdut.h2) v(xdut.h3) v(xdut.h4) v(xdut.h5)
+ v(xdut.h6) v(xdut.h7)
.endc
.end
