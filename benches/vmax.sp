* ringstore device voltages over the whole-converter sequence (every node saved)
.include spice/ringstore.spice
.include benches/fixture.spice
.include build/stim/whole.spice
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
set filetype=binary
save all
run
write vmax.raw
.endc
.end
