* ringstore timing noise, an estimate from .noise
* Each range's source and switch run at the operating point of a measurement: q high through the real
* select driver, channel 0 conducting, its hold node pinned at mid-scale by a sense source. The
* current noise into the hold node and the follower's output noise are written for the post script,
* which adds kT/C and refers the sum to time through the slope. The idle channels are precharged:
* left floating at -40 C, their nodes stop the Sparse 1.3 operating point.
vvdd VDD 0 {vdd}
vvddr VDDR 0 {vddr}
vhold hold 0 {vdd - 0.14}
vr1 range1 0 0
vr2 range2 0 {vdd}

* range 1 and range 2 source, switches and select, side by side
iref1 VDD iref1 10u ac 1
rref1 VDD iref1 10Meg
xisrc1 VDD 0 iref1 range1 a1 ibuf1 isrc
xsel1 VDD 0 VDD 0 VDD 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD gd1 g10 g11 g12 g13 g14 g15 g16 g17
+ h10 h11 h12 h13 h14 h15 h16 h17
+ pre_late1_0 pre_late1_1 pre_late1_2 pre_late1_3 pre_late1_4 pre_late1_5 pre_late1_6 pre_late1_7 holdarray
xsw1 VDD 0 a1 gd1 g10 g11 g12 g13 g14 g15 g16 g17 h10 h11 h12 h13 h14 h15 h16 h17 steer
vsense1 hold h10 0
hsense1 n1 0 vsense1 1

iref2 VDD iref2 10u ac 1
rref2 VDD iref2 10Meg
xisrc2 VDD 0 iref2 range2 a2 ibuf2 isrc
xsel2 VDD 0 VDD 0 VDD 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD gd2 g20 g21 g22 g23 g24 g25 g26 g27
+ h20 h21 h22 h23 h24 h25 h26 h27
+ pre_late2_0 pre_late2_1 pre_late2_2 pre_late2_3 pre_late2_4 pre_late2_5 pre_late2_6 pre_late2_7 holdarray
xsw2 VDD 0 a2 gd2 g20 g21 g22 g23 g24 g25 g26 g27 h20 h21 h22 h23 h24 h25 h26 h27 steer
vsense2 hold h20 0
hsense2 n2 0 vsense2 1

* follower reading the pinned hold level
xread VDD VDDR 0 VDD 0 VDD 0 0 0 0 0 0 0 h10 h11 h12 h13 h14 h15 h16 h17 ibuf1 out readout
cpad out 0 2p

.control
set num_threads=1
* ngspice has no noise analysis under KLU
option sparse
op
let i1 = i(vsense1)
let i2 = i(vsense2)
echo "$&i1 $&i2" > noise_op.txt
set wr_singlescale
set wr_vecnames
noise v(n1) iref1 dec 20 10k 20G
noise v(n2) iref2 dec 20 10k 20G
noise v(out) iref1 dec 20 10k 20G

* each analysis leaves a spectrum plot and a totals plot
setplot noise1
wrdata noise_r1.dat onoise_spectrum
setplot noise3
wrdata noise_r2.dat onoise_spectrum
setplot noise5
wrdata noise_out.dat onoise_spectrum
.endc
.end
