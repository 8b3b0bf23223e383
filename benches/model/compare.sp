* ringstore model: the whole chain, written and read through OUT, to compare with the model
* ringstore.modelbench fills in the names that start with $ and writes the stimulus.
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
wrdata compare.dat v(out)
.endc
.end
