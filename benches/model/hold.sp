* ringstore model: hold-node capacitance with the switch conducting, and leakage at 125 C
* ringstore.modelbench fills in the names that start with $. Every hold node is pinned at VDD minus
* vdrop; one at a time carries a 10 MHz test signal, and the imaginary part of its current gives
* the capacitance. The test frequency sits below the pole of node A, so node A follows the hold
* node as it does during a write.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* Each analysis finds its operating point afresh, and plain Newton fails on this circuit, so every
* one needs gmin stepping. At ss_cold and sf_cold_high, channel 3's point fails it with gmin cut by
* the default factor of 10 a step, and ngspice's transient operating point ran on for over an hour
* (doc/failures/model_hold_op.rst). A factor of 1.5 converges at every corner; it changes the
* search, not the point.
.option gminfactor=1.5
vvdd VDD 0 {vdd}
vvddr VDDR 0 {vddr}
iref VDD iref 10u
rref VDD iref 10Meg

* control lines, changed by the control block
vrange range 0 0
vq q 0 {vdd}
vqb qb 0 0
vwsel0 wsel0 0 0
vwsel1 wsel1 0 0
vwsel2 wsel2 0 0
vwsel3 wsel3 0 0
vwsel4 wsel4 0 0
vwsel5 wsel5 0 0
vwsel6 wsel6 0 0
vwsel7 wsel7 0 0

* every block that touches a hold node; read bus reset to VDD until the control block pulls it low
vrrst rrst 0 {vdd}
vrsel7 rsel7 0 0
xisrc VDD 0 iref range a ibuf isrc
xsel VDD 0 q qb wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 0 0 0 0 0 0 0 0
+ gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7
+ pre_late0 pre_late1 pre_late2 pre_late3 pre_late4 pre_late5 pre_late6 pre_late7 holdarray
xtrim0 VDD 0 pre_late0 0 0 0 0 0 h0 trimdac
xtrim1 VDD 0 pre_late1 0 0 0 0 0 h1 trimdac
xtrim2 VDD 0 pre_late2 0 0 0 0 0 h2 trimdac
xtrim3 VDD 0 pre_late3 0 0 0 0 0 h3 trimdac
xtrim4 VDD 0 pre_late4 0 0 0 0 0 h4 trimdac
xtrim5 VDD 0 pre_late5 0 0 0 0 0 h5 trimdac
xtrim6 VDD 0 pre_late6 0 0 0 0 0 h6 trimdac
xtrim7 VDD 0 pre_late7 0 0 0 0 0 h7 trimdac
xsw VDD 0 a gd g0 g1 g2 g3 g4 g5 g6 g7 h0 h1 h2 h3 h4 h5 h6 h7 steer
xread VDD VDDR 0 VDD rrst 0 0 0 0 0 0 0 rsel7 h0 h1 h2 h3 h4 h5 h6 h7 ibuf out readout
cpad out 0 2p

vdrop VDD level 0
vh0 level h0 0 ac 0
vh1 level h1 0 ac 0
vh2 level h2 0 ac 0
vh3 level h3 0 ac 0
vh4 level h4 0 ac 0
vh5 level h5 0 ac 0
vh6 level h6 0 ac 0
vh7 level h7 0 ac 0

.control
set num_threads=1

* channel 0 writing, each range, over the discharge
echo "range drop channel farad" > hold_c.txt
alter vwsel0 dc = $VDD
alter @vh0[acmag] = 1
foreach range 1 2
  if $range = 2
    alter vrange dc = $VDD
  end
  foreach drop -0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6
    alter vdrop dc = $drop
    ac lin 1 10meg 10meg
    let farad = -imag(i(vh0)) / (2 * pi * 10e6)
    echo "$range $drop 0 $&farad" >> hold_c.txt
  end
end
alter @vh0[acmag] = 0
alter vwsel0 dc = 0

* each channel writing at mid scale, range 1
alter vrange dc = 0
alter vdrop dc = 0.15
foreach k 0 1 2 3 4 5 6 7
  alter vwsel{$k} dc = $VDD
  alter @vh{$k}[acmag] = 1
  ac lin 1 10meg 10meg
  let farad = -imag(i(vh{$k})) / (2 * pi * 10e6)
  echo "1 0.15 $k $&farad" >> hold_c.txt
  alter @vh{$k}[acmag] = 0
  alter vwsel{$k} dc = 0
end

* idle leakage at 125 C near reset and near full scale; positive current discharges the node
echo "drop channel ampere" > hold_leak.txt
alter vq dc = 0
alter vqb dc = $VDD
option temp=125
foreach drop 0.02 0.31
  alter vdrop dc = $drop
  op
  foreach k 0 1 2 3 4 5 6 7
    let ampere = i(vh{$k})
    echo "$drop $k $&ampere" >> hold_leak.txt
  end
end

* again with the read bus pulled to 0.45 V below VDD through channel 7, as the droop bench holds it
alter vrrst dc = 0
alter vrsel7 dc = $VDD
foreach drop 0.02 0.31
  alter vdrop dc = $drop
  let below = 0.45 - $drop
  alter vh7 dc = $&below
  op
  foreach k 0 1 2 3 4 5 6
    let ampere = i(vh{$k})
    echo "$drop $k $&ampere" >> hold_leak.txt
  end
end
.endc
.end
