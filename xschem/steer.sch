v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -1140 0 0 {name=p3 lab=A}
C {ipin.sym} -600 -1120 0 0 {name=p4 lab=GD}
C {ipin.sym} -600 -1100 0 0 {name=p5 lab=G0}
C {ipin.sym} -600 -1080 0 0 {name=p6 lab=G1}
C {ipin.sym} -600 -1060 0 0 {name=p7 lab=G2}
C {ipin.sym} -600 -1040 0 0 {name=p8 lab=G3}
C {ipin.sym} -600 -1020 0 0 {name=p9 lab=G4}
C {ipin.sym} -600 -1000 0 0 {name=p10 lab=G5}
C {ipin.sym} -600 -980 0 0 {name=p11 lab=G6}
C {ipin.sym} -600 -960 0 0 {name=p12 lab=G7}
C {iopin.sym} -600 -940 0 0 {name=p13 lab=H0}
C {iopin.sym} -600 -920 0 0 {name=p14 lab=H1}
C {iopin.sym} -600 -900 0 0 {name=p15 lab=H2}
C {iopin.sym} -600 -880 0 0 {name=p16 lab=H3}
C {iopin.sym} -600 -860 0 0 {name=p17 lab=H4}
C {iopin.sym} -600 -840 0 0 {name=p18 lab=H5}
C {iopin.sym} -600 -820 0 0 {name=p19 lab=H6}
C {iopin.sym} -600 -800 0 0 {name=p20 lab=H7}
T {steer: dump switch and eight measure switches on node A, all matched} -600 -1350 0 0 0.4 0.4 {}
T {two fingers each, so source A sits between the drains in the layout} -600 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=M_DUMP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=GD}
C {lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {dump to VDD, same as measure} 90 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -800 0 0 {name=M_MEAS0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -830 0 1 {name=l5 sig_type=std_logic lab=H0}
C {lab_pin.sym} 300 -800 0 0 {name=l6 sig_type=std_logic lab=G0}
C {lab_pin.sym} 340 -770 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 340 -800 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {min L: highest Vt keeps it saturated} 410 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -800 0 0 {name=M_MEAS1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -830 0 1 {name=l9 sig_type=std_logic lab=H1}
C {lab_pin.sym} 620 -800 0 0 {name=l10 sig_type=std_logic lab=G1}
C {lab_pin.sym} 660 -770 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 660 -800 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -800 0 0 {name=M_MEAS2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -830 0 1 {name=l13 sig_type=std_logic lab=H2}
C {lab_pin.sym} 940 -800 0 0 {name=l14 sig_type=std_logic lab=G2}
C {lab_pin.sym} 980 -770 0 1 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 -800 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=M_MEAS3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 1 {name=l17 sig_type=std_logic lab=H3}
C {lab_pin.sym} 1260 -800 0 0 {name=l18 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1300 -770 0 1 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 1300 -800 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=M_MEAS4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l21 sig_type=std_logic lab=H4}
C {lab_pin.sym} 1580 -800 0 0 {name=l22 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1620 -770 0 1 {name=l23 sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 -800 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -800 0 0 {name=M_MEAS5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -830 0 1 {name=l25 sig_type=std_logic lab=H5}
C {lab_pin.sym} 1900 -800 0 0 {name=l26 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1940 -770 0 1 {name=l27 sig_type=std_logic lab=A}
C {lab_pin.sym} 1940 -800 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -800 0 0 {name=M_MEAS6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -830 0 1 {name=l29 sig_type=std_logic lab=H6}
C {lab_pin.sym} 2220 -800 0 0 {name=l30 sig_type=std_logic lab=G6}
C {lab_pin.sym} 2260 -770 0 1 {name=l31 sig_type=std_logic lab=A}
C {lab_pin.sym} 2260 -800 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -800 0 0 {name=M_MEAS7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -830 0 1 {name=l33 sig_type=std_logic lab=H7}
C {lab_pin.sym} 2540 -800 0 0 {name=l34 sig_type=std_logic lab=G7}
C {lab_pin.sym} 2580 -770 0 1 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 2580 -800 0 1 {name=l36 sig_type=std_logic lab=VSS}
