* ringstore supply sensitivity: VDD stepped by 10 mV between writes and reads
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/supply.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(out)
.endc
.end
