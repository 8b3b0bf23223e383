* ringstore gain spread: eight channels at 18 ns in range 1
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/spread.spice
* a step of up to 2 ns across the flat holds between edges; the truncation error sets it at each edge
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata spread.dat v(out)
.endc
.end
