* ringstore model: source current against node A, and against the hold node through the switch
* ringstore.modelbench fills in the names that start with $. Each range has its own copy of every
* block, so one sweep serves both.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vvdd VDD 0 {vdd}

* source alone, node A forced
.subckt model_source VDD range pinned
iref VDD iref 10u
rref VDD iref 10Meg
xisrc VDD 0 iref range a ibuf isrc
vibuf VDD ibuf 0
vsense pinned a 0
.ends model_source
vnode_a node_a 0 0.5
xalone1 VDD 0 node_a model_source
xalone2 VDD VDD node_a model_source

* source, switch and select driver as in a write of channel 0, its hold node forced; the idle
* channels are precharged
.subckt model_write VDD range pinned
iref VDD iref 10u
rref VDD iref 10Meg
xisrc VDD 0 iref range a ibuf isrc
vibuf VDD ibuf 0
xsel VDD 0 VDD 0 VDD 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD gd g0 g1 g2 g3 g4 g5 g6 g7
+ h0 h1 h2 h3 h4 h5 h6 h7
+ pre_late0 pre_late1 pre_late2 pre_late3 pre_late4 pre_late5 pre_late6 pre_late7 holdarray
xsw VDD 0 a gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7 steer
vsense pinned h0 0
.ends model_write
vdrop VDD hold 0
xwrite1 VDD 0 hold model_write
xwrite2 VDD VDD hold model_write

* KLU's default pivot threshold found the first points of both sweeps singular at ss_cold, and the
* operating point fell back to a transient one; a larger relative threshold solves them directly.
.options pivrel=1e-2 pivtol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vnode_a 0.1 1.3 0.01
wrdata source_a.dat i(v.xalone1.vsense) i(v.xalone2.vsense)
dc vdrop -0.02 0.6 0.005
wrdata source_hold.dat i(v.xwrite1.vsense) i(v.xwrite2.vsense) v(xwrite1.a) v(xwrite2.a)
.endc
.end
