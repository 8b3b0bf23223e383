v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -1140 0 0 {name=p3 lab=START}
C {ipin.sym} -600 -1120 0 0 {name=p4 lab=STOP}
C {ipin.sym} -600 -1100 0 0 {name=p5 lab=CLR}
C {opin.sym} -600 -1080 0 0 {name=p6 lab=Q}
C {opin.sym} -600 -1060 0 0 {name=p7 lab=QB}
T {rsff: edge-triggered RS flip-flop, Q and QB overlap high at every change} -600 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MP_START_IN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=START}
C {lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=di_start_n}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {local input buffer} 90 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=MN_START_IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l5 sig_type=std_logic lab=di_start_n}
C {lab_pin.sym} -20 -660 0 0 {name=l6 sig_type=std_logic lab=START}
C {lab_pin.sym} 20 -630 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -660 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {local input buffer} 90 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MP_START_BUF l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l10 sig_type=std_logic lab=di_start_n}
C {lab_pin.sym} 420 -770 0 1 {name=l11 sig_type=std_logic lab=di_start}
C {lab_pin.sym} 420 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {min buffer} 490 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -660 0 0 {name=MN_START_BUF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -690 0 1 {name=l13 sig_type=std_logic lab=di_start}
C {lab_pin.sym} 380 -660 0 0 {name=l14 sig_type=std_logic lab=di_start_n}
C {lab_pin.sym} 420 -630 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -660 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {min buffer} 490 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MP_START_DLY1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l18 sig_type=std_logic lab=di_start_n}
C {lab_pin.sym} 820 -770 0 1 {name=l19 sig_type=std_logic lab=di_start_d1}
C {lab_pin.sym} 820 -800 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {short L: its channel charge no longer kicks the output past the rails} 890 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -660 0 0 {name=MN_START_DLY1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -690 0 1 {name=l21 sig_type=std_logic lab=di_start_d1}
C {lab_pin.sym} 780 -660 0 0 {name=l22 sig_type=std_logic lab=di_start_n}
C {lab_pin.sym} 820 -630 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -660 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {short L: its channel charge no longer kicks the output past the rails} 890 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MP_START_DLY2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l26 sig_type=std_logic lab=di_start_d1}
C {lab_pin.sym} 1220 -770 0 1 {name=l27 sig_type=std_logic lab=di_start_dly}
C {lab_pin.sym} 1220 -800 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {short L: its channel charge no longer kicks the output past the rails} 1290 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -660 0 0 {name=MN_START_DLY2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -690 0 1 {name=l29 sig_type=std_logic lab=di_start_dly}
C {lab_pin.sym} 1180 -660 0 0 {name=l30 sig_type=std_logic lab=di_start_d1}
C {lab_pin.sym} 1220 -630 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -660 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {short L: its channel charge no longer kicks the output past the rails} 1290 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=MP_START_PULSE0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -800 0 0 {name=l34 sig_type=std_logic lab=di_start}
C {lab_pin.sym} 1620 -770 0 1 {name=l35 sig_type=std_logic lab=di_set_n}
C {lab_pin.sym} 1620 -800 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {pull-up, pulse end} 1690 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -800 0 0 {name=MP_START_PULSE1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -830 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -800 0 0 {name=l38 sig_type=std_logic lab=di_start_dly}
C {lab_pin.sym} 1880 -770 0 1 {name=l39 sig_type=std_logic lab=di_set_n}
C {lab_pin.sym} 1880 -800 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -800 0 0 {name=MP_START_PULSE2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -830 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -800 0 0 {name=l42 sig_type=std_logic lab=di_clr_n}
C {lab_pin.sym} 2140 -770 0 1 {name=l43 sig_type=std_logic lab=di_set_n}
C {lab_pin.sym} 2140 -800 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -660 0 0 {name=MN_START_PULSE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -690 0 1 {name=l45 sig_type=std_logic lab=di_set_n}
C {lab_pin.sym} 1580 -660 0 0 {name=l46 sig_type=std_logic lab=di_start}
C {lab_pin.sym} 1620 -630 0 1 {name=l47 sig_type=std_logic lab=start_pulse_stack0}
C {lab_pin.sym} 1620 -660 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {3-stack, fast fall} 1690 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -520 0 0 {name=MN_START_PULSE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -550 0 1 {name=l49 sig_type=std_logic lab=start_pulse_stack0}
C {lab_pin.sym} 1580 -520 0 0 {name=l50 sig_type=std_logic lab=di_start_dly}
C {lab_pin.sym} 1620 -490 0 1 {name=l51 sig_type=std_logic lab=start_pulse_stack1}
C {lab_pin.sym} 1620 -520 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -380 0 0 {name=MN_START_PULSE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 1 {name=l53 sig_type=std_logic lab=start_pulse_stack1}
C {lab_pin.sym} 1580 -380 0 0 {name=l54 sig_type=std_logic lab=di_clr_n}
C {lab_pin.sym} 1620 -350 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -380 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP_STOP_IN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l68 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 20 -170 0 1 {name=l69 sig_type=std_logic lab=di_stop_n}
C {lab_pin.sym} 20 -200 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {local input buffer} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN_STOP_IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l71 sig_type=std_logic lab=di_stop_n}
C {lab_pin.sym} -20 -60 0 0 {name=l72 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 20 -30 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {local input buffer} 90 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP_STOP_BUF l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l76 sig_type=std_logic lab=di_stop_n}
C {lab_pin.sym} 420 -170 0 1 {name=l77 sig_type=std_logic lab=di_stop}
C {lab_pin.sym} 420 -200 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {min buffer} 490 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MN_STOP_BUF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l79 sig_type=std_logic lab=di_stop}
C {lab_pin.sym} 380 -60 0 0 {name=l80 sig_type=std_logic lab=di_stop_n}
C {lab_pin.sym} 420 -30 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {min buffer} 490 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP_STOP_DLY1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l84 sig_type=std_logic lab=di_stop_n}
C {lab_pin.sym} 820 -170 0 1 {name=l85 sig_type=std_logic lab=di_stop_d1}
C {lab_pin.sym} 820 -200 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {short L: its channel charge no longer kicks the output past the rails} 890 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MN_STOP_DLY1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l87 sig_type=std_logic lab=di_stop_d1}
C {lab_pin.sym} 780 -60 0 0 {name=l88 sig_type=std_logic lab=di_stop_n}
C {lab_pin.sym} 820 -30 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {short L: its channel charge no longer kicks the output past the rails} 890 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP_STOP_DLY2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l92 sig_type=std_logic lab=di_stop_d1}
C {lab_pin.sym} 1220 -170 0 1 {name=l93 sig_type=std_logic lab=di_stop_dly}
C {lab_pin.sym} 1220 -200 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {short L: its channel charge no longer kicks the output past the rails} 1290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=MN_STOP_DLY2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l95 sig_type=std_logic lab=di_stop_dly}
C {lab_pin.sym} 1180 -60 0 0 {name=l96 sig_type=std_logic lab=di_stop_d1}
C {lab_pin.sym} 1220 -30 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -60 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {short L: its channel charge no longer kicks the output past the rails} 1290 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP_STOP_PULSE0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l100 sig_type=std_logic lab=di_stop}
C {lab_pin.sym} 1620 -170 0 1 {name=l101 sig_type=std_logic lab=di_reset_n}
C {lab_pin.sym} 1620 -200 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {pull-up, pulse end} 1690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -200 0 0 {name=MP_STOP_PULSE1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -230 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -200 0 0 {name=l104 sig_type=std_logic lab=di_stop_dly}
C {lab_pin.sym} 1880 -170 0 1 {name=l105 sig_type=std_logic lab=di_reset_n}
C {lab_pin.sym} 1880 -200 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -200 0 0 {name=MP_STOP_PULSE2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -230 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -200 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 -170 0 1 {name=l109 sig_type=std_logic lab=di_reset_n}
C {lab_pin.sym} 2140 -200 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=MN_STOP_PULSE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l111 sig_type=std_logic lab=di_reset_n}
C {lab_pin.sym} 1580 -60 0 0 {name=l112 sig_type=std_logic lab=di_stop}
C {lab_pin.sym} 1620 -30 0 1 {name=l113 sig_type=std_logic lab=stop_pulse_stack0}
C {lab_pin.sym} 1620 -60 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {3-stack, fast fall} 1690 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 80 0 0 {name=MN_STOP_PULSE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 50 0 1 {name=l115 sig_type=std_logic lab=stop_pulse_stack0}
C {lab_pin.sym} 1580 80 0 0 {name=l116 sig_type=std_logic lab=di_stop_dly}
C {lab_pin.sym} 1620 110 0 1 {name=l117 sig_type=std_logic lab=stop_pulse_stack1}
C {lab_pin.sym} 1620 80 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MN_STOP_PULSE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l119 sig_type=std_logic lab=stop_pulse_stack1}
C {lab_pin.sym} 1580 220 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 250 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP_CLR_IN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l134 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 20 430 0 1 {name=l135 sig_type=std_logic lab=di_clr_n}
C {lab_pin.sym} 20 400 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {local input buffer} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MN_CLR_IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l137 sig_type=std_logic lab=di_clr_n}
C {lab_pin.sym} -20 540 0 0 {name=l138 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 20 570 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 540 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {local input buffer} 90 530 0 0 0.2 0.2 {}
T {NAND latch: the rising side drives the falling side through the output buffers,} 0 800 0 0 0.3 0.3 {}
T {so both outputs are high for one NAND3 and two inverter delays. Feedback is a light copy, not Q itself} 0 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP_LATCH_Q0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l144 sig_type=std_logic lab=di_set_n}
C {lab_pin.sym} 20 1030 0 1 {name=l145 sig_type=std_logic lab=do_q_int}
C {lab_pin.sym} 20 1000 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {sets overlap} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MP_LATCH_Q1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1000 0 0 {name=l148 sig_type=std_logic lab=do_qb_fb}
C {lab_pin.sym} 280 1030 0 1 {name=l149 sig_type=std_logic lab=do_q_int}
C {lab_pin.sym} 280 1000 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MP_LATCH_Q2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1000 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1030 0 1 {name=l153 sig_type=std_logic lab=do_q_int}
C {lab_pin.sym} 540 1000 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MN_LATCH_Q0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l155 sig_type=std_logic lab=do_q_int}
C {lab_pin.sym} -20 1140 0 0 {name=l156 sig_type=std_logic lab=di_set_n}
C {lab_pin.sym} 20 1170 0 1 {name=l157 sig_type=std_logic lab=latch_q_stack0}
C {lab_pin.sym} 20 1140 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {3-stack, matches QB side} 90 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MN_LATCH_Q1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l159 sig_type=std_logic lab=latch_q_stack0}
C {lab_pin.sym} -20 1280 0 0 {name=l160 sig_type=std_logic lab=do_qb_fb}
C {lab_pin.sym} 20 1310 0 1 {name=l161 sig_type=std_logic lab=latch_q_stack1}
C {lab_pin.sym} 20 1280 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MN_LATCH_Q2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l163 sig_type=std_logic lab=latch_q_stack1}
C {lab_pin.sym} -20 1420 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1450 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1420 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP_LATCH_QB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l168 sig_type=std_logic lab=di_reset_n}
C {lab_pin.sym} 20 1630 0 1 {name=l169 sig_type=std_logic lab=do_qb_int}
C {lab_pin.sym} 20 1600 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {sets overlap} 90 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=MP_LATCH_QB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1600 0 0 {name=l172 sig_type=std_logic lab=do_q_fb}
C {lab_pin.sym} 280 1630 0 1 {name=l173 sig_type=std_logic lab=do_qb_int}
C {lab_pin.sym} 280 1600 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MP_LATCH_QB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1600 0 0 {name=l176 sig_type=std_logic lab=di_clr_n}
C {lab_pin.sym} 540 1630 0 1 {name=l177 sig_type=std_logic lab=do_qb_int}
C {lab_pin.sym} 540 1600 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MN_LATCH_QB0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l179 sig_type=std_logic lab=do_qb_int}
C {lab_pin.sym} -20 1740 0 0 {name=l180 sig_type=std_logic lab=di_reset_n}
C {lab_pin.sym} 20 1770 0 1 {name=l181 sig_type=std_logic lab=latch_qb_stack0}
C {lab_pin.sym} 20 1740 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {3-stack, CLR in stack} 90 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=MN_LATCH_QB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l183 sig_type=std_logic lab=latch_qb_stack0}
C {lab_pin.sym} -20 1880 0 0 {name=l184 sig_type=std_logic lab=do_q_fb}
C {lab_pin.sym} 20 1910 0 1 {name=l185 sig_type=std_logic lab=latch_qb_stack1}
C {lab_pin.sym} 20 1880 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=MN_LATCH_QB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l187 sig_type=std_logic lab=latch_qb_stack1}
C {lab_pin.sym} -20 2020 0 0 {name=l188 sig_type=std_logic lab=di_clr_n}
C {lab_pin.sym} 20 2050 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2020 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MP_Q_PRE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l192 sig_type=std_logic lab=do_q_int}
C {lab_pin.sym} 1020 1030 0 1 {name=l193 sig_type=std_logic lab=do_q_n}
C {lab_pin.sym} 1020 1000 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {fanout 3} 1090 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1140 0 0 {name=MN_Q_PRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 1 {name=l195 sig_type=std_logic lab=do_q_n}
C {lab_pin.sym} 980 1140 0 0 {name=l196 sig_type=std_logic lab=do_q_int}
C {lab_pin.sym} 1020 1170 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1140 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {fanout 3} 1090 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MP_Q_OUT l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l200 sig_type=std_logic lab=do_q_n}
C {lab_pin.sym} 1420 1030 0 1 {name=l201 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 1000 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {8 NAND inputs + wire} 1490 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1140 0 0 {name=MN_Q_OUT l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1110 0 1 {name=l203 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 1140 0 0 {name=l204 sig_type=std_logic lab=do_q_n}
C {lab_pin.sym} 1420 1170 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1140 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {8 NAND inputs + wire} 1490 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MP_QB_PRE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1600 0 0 {name=l208 sig_type=std_logic lab=do_qb_int}
C {lab_pin.sym} 1020 1630 0 1 {name=l209 sig_type=std_logic lab=do_qb_n}
C {lab_pin.sym} 1020 1600 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {fanout 3} 1090 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1740 0 0 {name=MN_QB_PRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1710 0 1 {name=l211 sig_type=std_logic lab=do_qb_n}
C {lab_pin.sym} 980 1740 0 0 {name=l212 sig_type=std_logic lab=do_qb_int}
C {lab_pin.sym} 1020 1770 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1740 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {fanout 3} 1090 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MP_QB_OUT l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1600 0 0 {name=l216 sig_type=std_logic lab=do_qb_n}
C {lab_pin.sym} 1420 1630 0 1 {name=l217 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 1600 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {8 NAND inputs + wire} 1490 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1740 0 0 {name=MN_QB_OUT l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1710 0 1 {name=l219 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 1740 0 0 {name=l220 sig_type=std_logic lab=do_qb_n}
C {lab_pin.sym} 1420 1770 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1740 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {8 NAND inputs + wire} 1490 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MP_Q_FB l=0.13u w=1.125u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l224 sig_type=std_logic lab=do_q_n}
C {lab_pin.sym} 1020 1330 0 1 {name=l225 sig_type=std_logic lab=do_q_fb}
C {lab_pin.sym} 1020 1300 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {1.5x: wins back the overlap the stack loads add} 1090 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=MN_Q_FB l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l227 sig_type=std_logic lab=do_q_fb}
C {lab_pin.sym} 980 1440 0 0 {name=l228 sig_type=std_logic lab=do_q_n}
C {lab_pin.sym} 1020 1470 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1440 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {1.5x: wins back the overlap the stack loads add} 1090 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=MP_QB_FB l=0.13u w=1.125u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1900 0 0 {name=l232 sig_type=std_logic lab=do_qb_n}
C {lab_pin.sym} 1020 1930 0 1 {name=l233 sig_type=std_logic lab=do_qb_fb}
C {lab_pin.sym} 1020 1900 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {1.5x: wins back the overlap the stack loads add} 1090 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2040 0 0 {name=MN_QB_FB l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2010 0 1 {name=l235 sig_type=std_logic lab=do_qb_fb}
C {lab_pin.sym} 980 2040 0 0 {name=l236 sig_type=std_logic lab=do_qb_n}
C {lab_pin.sym} 1020 2070 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2040 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {1.5x: wins back the overlap the stack loads add} 1090 2030 0 0 0.2 0.2 {}
T {delay loads: MOS capacitors, drain, source and bulk on their rail} 2400 -1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1100 0 0 {name=MP_START_CAP0 l=1u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1130 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -1100 0 0 {name=l240 sig_type=std_logic lab=di_start_n}
C {lab_pin.sym} 2420 -1070 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -1100 0 1 {name=l242 sig_type=std_logic lab=VDD}
T {slows the buffer's input edge, so di_start stays inside the rails} 2490 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -960 0 0 {name=MN_START_CAP0 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -990 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -960 0 0 {name=l244 sig_type=std_logic lab=di_start_n}
C {lab_pin.sym} 2420 -930 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -960 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {pairs with the pmos above} 2490 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -820 0 0 {name=MP_START_CAP1 l=0.8u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -850 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -820 0 0 {name=l248 sig_type=std_logic lab=di_start_d1}
C {lab_pin.sym} 2420 -790 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -820 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {sets the rise of d1, and so the pulse width} 2490 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -680 0 0 {name=MN_START_CAP1 l=0.8u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -710 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -680 0 0 {name=l252 sig_type=std_logic lab=di_start_d1}
C {lab_pin.sym} 2420 -650 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -680 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {pairs with the pmos above} 2490 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -540 0 0 {name=MN_START_CAP2 l=0.8u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -540 0 0 {name=l256 sig_type=std_logic lab=di_start_dly}
C {lab_pin.sym} 2420 -510 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -540 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {sets the fall of dly, and so the pulse width} 2490 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MP_START_CAP2 l=0.8u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l260 sig_type=std_logic lab=di_start_dly}
C {lab_pin.sym} 2420 -370 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -400 0 1 {name=l262 sig_type=std_logic lab=VDD}
T {pairs with the nmos above} 2490 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -260 0 0 {name=MP_START_PULSE_HOLD l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -290 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -260 0 0 {name=l264 sig_type=std_logic lab=start_pulse_stack1}
C {lab_pin.sym} 2420 -230 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -260 0 1 {name=l266 sig_type=std_logic lab=VDD}
T {holds the stack node when CLR turns its foot off} 2490 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MP_STOP_CAP0 l=1u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 400 0 0 {name=l268 sig_type=std_logic lab=di_stop_n}
C {lab_pin.sym} 2420 430 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 400 0 1 {name=l270 sig_type=std_logic lab=VDD}
T {slows the buffer's input edge, so di_stop stays inside the rails} 2490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=MN_STOP_CAP0 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 510 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 540 0 0 {name=l272 sig_type=std_logic lab=di_stop_n}
C {lab_pin.sym} 2420 570 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 540 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {pairs with the pmos above} 2490 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 680 0 0 {name=MP_STOP_CAP1 l=0.8u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 650 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 680 0 0 {name=l276 sig_type=std_logic lab=di_stop_d1}
C {lab_pin.sym} 2420 710 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 680 0 1 {name=l278 sig_type=std_logic lab=VDD}
T {sets the rise of d1, and so the pulse width} 2490 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 820 0 0 {name=MN_STOP_CAP1 l=0.8u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 790 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 820 0 0 {name=l280 sig_type=std_logic lab=di_stop_d1}
C {lab_pin.sym} 2420 850 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 820 0 1 {name=l282 sig_type=std_logic lab=VSS}
T {pairs with the pmos above} 2490 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MN_STOP_CAP2 l=0.8u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 960 0 0 {name=l284 sig_type=std_logic lab=di_stop_dly}
C {lab_pin.sym} 2420 990 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 960 0 1 {name=l286 sig_type=std_logic lab=VSS}
T {sets the fall of dly, and so the pulse width} 2490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MP_STOP_CAP2 l=0.8u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 1100 0 0 {name=l288 sig_type=std_logic lab=di_stop_dly}
C {lab_pin.sym} 2420 1130 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1100 0 1 {name=l290 sig_type=std_logic lab=VDD}
T {pairs with the nmos above} 2490 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1240 0 0 {name=MP_STOP_PULSE_HOLD l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1210 0 1 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 1240 0 0 {name=l292 sig_type=std_logic lab=stop_pulse_stack1}
C {lab_pin.sym} 2420 1270 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1240 0 1 {name=l294 sig_type=std_logic lab=VDD}
T {holds the stack node when CLR turns its foot off} 2490 1230 0 0 0.2 0.2 {}
T {stack node loads: a node left floating at VSS when a gate falls is kicked below it} 700 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=MP_LATCH_Q_HOLD0 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 1 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 2400 0 0 {name=l296 sig_type=std_logic lab=latch_q_stack0}
C {lab_pin.sym} 720 2430 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 2400 0 1 {name=l298 sig_type=std_logic lab=VDD}
T {inverted at VSS, it holds the node near VSS} 790 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MP_LATCH_Q_HOLD1 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l300 sig_type=std_logic lab=latch_q_stack1}
C {lab_pin.sym} 1220 2430 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2400 0 1 {name=l302 sig_type=std_logic lab=VDD}
T {inverted at VSS, it holds the node near VSS} 1290 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=MP_LATCH_QB_HOLD0 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2670 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 2700 0 0 {name=l304 sig_type=std_logic lab=latch_qb_stack0}
C {lab_pin.sym} 720 2730 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 2700 0 1 {name=l306 sig_type=std_logic lab=VDD}
T {inverted at VSS, it holds the node near VSS} 790 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MP_LATCH_QB_HOLD1 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2700 0 0 {name=l308 sig_type=std_logic lab=latch_qb_stack1}
C {lab_pin.sym} 1220 2730 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2700 0 1 {name=l310 sig_type=std_logic lab=VDD}
T {inverted at VSS, it holds the node near VSS} 1290 2690 0 0 0.2 0.2 {}
