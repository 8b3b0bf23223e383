* ringstore model: two short writes in each range, for the switching offset, and the trim step
* ringstore.modelbench fills in the names that start with $ and writes the stimulus. The whole
* write path switches here, with its wiring, because the offset comes from the edges of q and qb.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $TOP
.include $FIXTURE
.include $STIM
* a step of up to 2 ns across the flat holds between edges; the truncation error sets it at each edge
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(xdut.h0) v(xdut.h1) v(xdut.h2) v(xdut.h3) v(xdut.h4) v(xdut.h5)
run
set wr_singlescale
set wr_vecnames
wrdata write.dat v(xdut.h0) v(xdut.h1) v(xdut.h2) v(xdut.h3) v(xdut.h4) v(xdut.h5)
.endc
.end
