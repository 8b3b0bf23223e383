* ringstore trim search: every channel written at the shortest interval and read, with this pass's codes
* ringstore.trimsearch fills in the names that start with $ and writes the stimulus.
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
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata search.dat v(out)
.endc
.end
