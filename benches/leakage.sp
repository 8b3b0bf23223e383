* ringstore hold-node leakage, per device, from a DC operating point
* Channels 0 and 1 are pinned near reset (vdd - 0.02) and at full scale (vdd - 0.31) through one sense
* source per block, so each current is the leakage of that block's devices on the node (positive
* means the node would charge up). Copy a resets the read bus to VDD, copy b pulls it low by
* selecting channel 7 pinned at vdd - 0.45.
vvdd VDD 0 {vdd}
vvddr VDDR 0 {vddr}
vnear near 0 {vdd - 0.02}
vfull full 0 {vdd - 0.31}
vover over 0 {vdd - 0.45}

.subckt leakage_copy VDD VDDR near full rrst rsel7 hold7
iref VDD iref 10u
rref VDD iref 10Meg
xisrc VDD 0 iref 0 a ibuf isrc
xsel VDD 0 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 gd g0 g1 g2 g3 g4 g5 g6 g7
+ hc0 hc1 h2 h3 h4 h5 h6 h7
+ pre_late0 pre_late1 pre_late2 pre_late3 pre_late4 pre_late5 pre_late6 pre_late7 holdarray
xsw VDD 0 a gd g0 g1 g2 g3 g4 g5 g6 g7 hs0 hs1 h2 h3 h4 h5 h6 h7 steer
xread VDD VDDR 0 VDD rrst 0 0 0 0 0 0 0 rsel7 hr0 hr1 h2 h3 h4 h5 h6 hold7 ibuf out readout
vpre0 near hc0 0
vmeas0 near hs0 0
vread0 near hr0 0
vpre1 full hc1 0
vmeas1 full hs1 0
vread1 full hr1 0
.ends leakage_copy

xa VDD VDDR near full VDD 0 over leakage_copy
xb VDD VDDR near full 0 VDD over leakage_copy

.control
set num_threads=1

* copy a has the read bus at VDD, copy b pulled low; the second pass reads the sf corner hot too
foreach hot 0 1
  if $hot = 1
    option temp=125
    set prefix = hot_leak
  else
    set prefix = leak
  end
  op
  foreach copy a b
    foreach device pre meas read
      let near = -i(v.x{$copy}.v{$device}0) * 1e9
      let full = -i(v.x{$copy}.v{$device}1) * 1e9
      echo "{$prefix}_{$copy}_near_{$device}_na = $&near"
      echo "{$prefix}_{$copy}_full_{$device}_na = $&full"
    end
  end
end
.endc
.end
