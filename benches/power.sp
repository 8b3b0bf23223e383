* ringstore power: continuous writing in range 1 with the buffer on
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/power.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(vdd) i(vvdd) v(vddr) i(vvddr)
run
set wr_singlescale
set wr_vecnames
wrdata power.dat v(vdd) i(vvdd) v(vddr) i(vvddr)
.endc
.end
