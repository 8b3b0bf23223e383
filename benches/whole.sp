* ringstore whole converter: eight channels per range written round-robin and read back
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/whole.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(out)
.endc
.end
