* ringstore trim search: every channel written at the shortest interval and read, with this pass's codes
* ringstore.trimsearch fills in the names that start with $ and writes the stimulus.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $TOP
.include $FIXTURE
.include $STIM
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata search.dat v(out)
.endc
.end
