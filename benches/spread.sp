* ringstore gain spread: eight channels at 18 ns in range 1
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/spread.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata spread.dat v(out)
.endc
.end
