* ringstore model: current noise into a hold node in each range, and the follower's noise
* ringstore.modelbench fills in the names that start with $. Channel 0 conducts through the real
* select driver with its hold node pinned at mid-scale by a sense source; the follower reads the
* same pinned level. The idle channels are precharged.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vvdd VDD 0 {vdd}
vvddr VDDR 0 {vddr}
vhold hold 0 {vdd - 0.14}

.subckt model_noise VDD range hold sense ibuf
iref VDD iref 10u ac 1
rref VDD iref 10Meg
xisrc VDD 0 iref range a ibuf isrc
xsel VDD 0 VDD 0 VDD 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD gd g0 g1 g2 g3 g4 g5 g6 g7
+ h0 h1 h2 h3 h4 h5 h6 h7 holdarray
xsw VDD 0 a gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7 steer
vsense hold h0 0
hsense sense 0 vsense 1
.ends model_noise
xnoise1 VDD 0 hold sense1 ibuf1 model_noise
xnoise2 VDD VDD hold sense2 ibuf2 model_noise

* follower reading the pinned level, biased from range 1's source
xread VDD VDDR 0 VDD 0 VDD 0 0 0 0 0 0 0 hold h1 h2 h3 h4 h5 h6 h7 ibuf1 out readout
vh1 VDD h1 0
vh2 VDD h2 0
vh3 VDD h3 0
vh4 VDD h4 0
vh5 VDD h5 0
vh6 VDD h6 0
vh7 VDD h7 0
vibuf2 VDD ibuf2 0
cpad out 0 2p

.control
set num_threads=1
* ngspice has no noise analysis under KLU
option sparse
set wr_singlescale
set wr_vecnames
noise v(sense1) i.xnoise1.iref dec 10 10k 20G
noise v(sense2) i.xnoise2.iref dec 10 10k 20G
noise v(out) i.xnoise1.iref dec 10 10k 20G

* each analysis leaves a spectrum plot and a totals plot
setplot noise1
wrdata noise_r1.dat onoise_spectrum
setplot noise3
wrdata noise_r2.dat onoise_spectrum
setplot noise5
wrdata noise_out.dat onoise_spectrum
.endc
.end
