v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=VDDR}
C {iopin.sym} -600 -1140 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -1120 0 0 {name=p4 lab=REN}
C {ipin.sym} -600 -1100 0 0 {name=p5 lab=RRST}
C {ipin.sym} -600 -1080 0 0 {name=p6 lab=RSEL0}
C {ipin.sym} -600 -1060 0 0 {name=p7 lab=RSEL1}
C {ipin.sym} -600 -1040 0 0 {name=p8 lab=RSEL2}
C {ipin.sym} -600 -1020 0 0 {name=p9 lab=RSEL3}
C {ipin.sym} -600 -1000 0 0 {name=p10 lab=RSEL4}
C {ipin.sym} -600 -980 0 0 {name=p11 lab=RSEL5}
C {ipin.sym} -600 -960 0 0 {name=p12 lab=RSEL6}
C {ipin.sym} -600 -940 0 0 {name=p13 lab=RSEL7}
C {iopin.sym} -600 -920 0 0 {name=p14 lab=H0}
C {iopin.sym} -600 -900 0 0 {name=p15 lab=H1}
C {iopin.sym} -600 -880 0 0 {name=p16 lab=H2}
C {iopin.sym} -600 -860 0 0 {name=p17 lab=H3}
C {iopin.sym} -600 -840 0 0 {name=p18 lab=H4}
C {iopin.sym} -600 -820 0 0 {name=p19 lab=H5}
C {iopin.sym} -600 -800 0 0 {name=p20 lab=H6}
C {iopin.sym} -600 -780 0 0 {name=p21 lab=H7}
C {iopin.sym} -600 -760 0 0 {name=p22 lab=IBUF}
C {opin.sym} -600 -740 0 0 {name=p23 lab=OUT}
T {readout: RSEL mux, RRST, hv PMOS follower on VDDR (about 125 uA) into the 2 pF pad} -600 -1350 0 0 0.4 0.4 {}
T {REN low: hv cascode gate at 0, mirror starved, OUT pulled low} -600 -1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MP_RSEL0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=RSEL0}
C {lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=di_rsel_n0}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=MN_RSEL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l5 sig_type=std_logic lab=di_rsel_n0}
C {lab_pin.sym} -20 -660 0 0 {name=l6 sig_type=std_logic lab=RSEL0}
C {lab_pin.sym} 20 -630 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -660 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {local input buffer} 90 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP_RSEL0A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l9 sig_type=std_logic lab=rs_mid0}
C {lab_pin.sym} 180 -500 0 0 {name=l10 sig_type=std_logic lab=di_rsel_n0}
C {lab_pin.sym} 220 -470 0 1 {name=l11 sig_type=std_logic lab=H0}
C {lab_pin.sym} 220 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {stacked pair: leakage} 290 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=MP_RSEL0B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l13 sig_type=std_logic lab=bus}
C {lab_pin.sym} 180 -350 0 0 {name=l14 sig_type=std_logic lab=di_rsel_n0}
C {lab_pin.sym} 220 -320 0 1 {name=l15 sig_type=std_logic lab=rs_mid0}
C {lab_pin.sym} 220 -350 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {L 0.3: 0.66 nA at ff 125 C, 42 kOhm at ss_cold} 290 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MP_RSEL1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l22 sig_type=std_logic lab=RSEL1}
C {lab_pin.sym} 420 -770 0 1 {name=l23 sig_type=std_logic lab=di_rsel_n1}
C {lab_pin.sym} 420 -800 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -660 0 0 {name=MN_RSEL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -690 0 1 {name=l25 sig_type=std_logic lab=di_rsel_n1}
C {lab_pin.sym} 380 -660 0 0 {name=l26 sig_type=std_logic lab=RSEL1}
C {lab_pin.sym} 420 -630 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -660 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MP_RSEL1A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l29 sig_type=std_logic lab=rs_mid1}
C {lab_pin.sym} 580 -500 0 0 {name=l30 sig_type=std_logic lab=di_rsel_n1}
C {lab_pin.sym} 620 -470 0 1 {name=l31 sig_type=std_logic lab=H1}
C {lab_pin.sym} 620 -500 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=MP_RSEL1B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l33 sig_type=std_logic lab=bus}
C {lab_pin.sym} 580 -350 0 0 {name=l34 sig_type=std_logic lab=di_rsel_n1}
C {lab_pin.sym} 620 -320 0 1 {name=l35 sig_type=std_logic lab=rs_mid1}
C {lab_pin.sym} 620 -350 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MP_RSEL2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l42 sig_type=std_logic lab=RSEL2}
C {lab_pin.sym} 820 -770 0 1 {name=l43 sig_type=std_logic lab=di_rsel_n2}
C {lab_pin.sym} 820 -800 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -660 0 0 {name=MN_RSEL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -690 0 1 {name=l45 sig_type=std_logic lab=di_rsel_n2}
C {lab_pin.sym} 780 -660 0 0 {name=l46 sig_type=std_logic lab=RSEL2}
C {lab_pin.sym} 820 -630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -660 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MP_RSEL2A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l49 sig_type=std_logic lab=rs_mid2}
C {lab_pin.sym} 980 -500 0 0 {name=l50 sig_type=std_logic lab=di_rsel_n2}
C {lab_pin.sym} 1020 -470 0 1 {name=l51 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1020 -500 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=MP_RSEL2B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 1 {name=l53 sig_type=std_logic lab=bus}
C {lab_pin.sym} 980 -350 0 0 {name=l54 sig_type=std_logic lab=di_rsel_n2}
C {lab_pin.sym} 1020 -320 0 1 {name=l55 sig_type=std_logic lab=rs_mid2}
C {lab_pin.sym} 1020 -350 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MP_RSEL3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l62 sig_type=std_logic lab=RSEL3}
C {lab_pin.sym} 1220 -770 0 1 {name=l63 sig_type=std_logic lab=di_rsel_n3}
C {lab_pin.sym} 1220 -800 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -660 0 0 {name=MN_RSEL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -690 0 1 {name=l65 sig_type=std_logic lab=di_rsel_n3}
C {lab_pin.sym} 1180 -660 0 0 {name=l66 sig_type=std_logic lab=RSEL3}
C {lab_pin.sym} 1220 -630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -660 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MP_RSEL3A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l69 sig_type=std_logic lab=rs_mid3}
C {lab_pin.sym} 1380 -500 0 0 {name=l70 sig_type=std_logic lab=di_rsel_n3}
C {lab_pin.sym} 1420 -470 0 1 {name=l71 sig_type=std_logic lab=H3}
C {lab_pin.sym} 1420 -500 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=MP_RSEL3B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -380 0 1 {name=l73 sig_type=std_logic lab=bus}
C {lab_pin.sym} 1380 -350 0 0 {name=l74 sig_type=std_logic lab=di_rsel_n3}
C {lab_pin.sym} 1420 -320 0 1 {name=l75 sig_type=std_logic lab=rs_mid3}
C {lab_pin.sym} 1420 -350 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=MP_RSEL4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -800 0 0 {name=l82 sig_type=std_logic lab=RSEL4}
C {lab_pin.sym} 1620 -770 0 1 {name=l83 sig_type=std_logic lab=di_rsel_n4}
C {lab_pin.sym} 1620 -800 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -660 0 0 {name=MN_RSEL4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -690 0 1 {name=l85 sig_type=std_logic lab=di_rsel_n4}
C {lab_pin.sym} 1580 -660 0 0 {name=l86 sig_type=std_logic lab=RSEL4}
C {lab_pin.sym} 1620 -630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -660 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MP_RSEL4A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l89 sig_type=std_logic lab=rs_mid4}
C {lab_pin.sym} 1780 -500 0 0 {name=l90 sig_type=std_logic lab=di_rsel_n4}
C {lab_pin.sym} 1820 -470 0 1 {name=l91 sig_type=std_logic lab=H4}
C {lab_pin.sym} 1820 -500 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -350 0 0 {name=MP_RSEL4B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l93 sig_type=std_logic lab=bus}
C {lab_pin.sym} 1780 -350 0 0 {name=l94 sig_type=std_logic lab=di_rsel_n4}
C {lab_pin.sym} 1820 -320 0 1 {name=l95 sig_type=std_logic lab=rs_mid4}
C {lab_pin.sym} 1820 -350 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=MP_RSEL5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -800 0 0 {name=l102 sig_type=std_logic lab=RSEL5}
C {lab_pin.sym} 2020 -770 0 1 {name=l103 sig_type=std_logic lab=di_rsel_n5}
C {lab_pin.sym} 2020 -800 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -660 0 0 {name=MN_RSEL5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -690 0 1 {name=l105 sig_type=std_logic lab=di_rsel_n5}
C {lab_pin.sym} 1980 -660 0 0 {name=l106 sig_type=std_logic lab=RSEL5}
C {lab_pin.sym} 2020 -630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -660 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -500 0 0 {name=MP_RSEL5A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l109 sig_type=std_logic lab=rs_mid5}
C {lab_pin.sym} 2180 -500 0 0 {name=l110 sig_type=std_logic lab=di_rsel_n5}
C {lab_pin.sym} 2220 -470 0 1 {name=l111 sig_type=std_logic lab=H5}
C {lab_pin.sym} 2220 -500 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -350 0 0 {name=MP_RSEL5B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -380 0 1 {name=l113 sig_type=std_logic lab=bus}
C {lab_pin.sym} 2180 -350 0 0 {name=l114 sig_type=std_logic lab=di_rsel_n5}
C {lab_pin.sym} 2220 -320 0 1 {name=l115 sig_type=std_logic lab=rs_mid5}
C {lab_pin.sym} 2220 -350 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MP_RSEL6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -800 0 0 {name=l122 sig_type=std_logic lab=RSEL6}
C {lab_pin.sym} 2420 -770 0 1 {name=l123 sig_type=std_logic lab=di_rsel_n6}
C {lab_pin.sym} 2420 -800 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -660 0 0 {name=MN_RSEL6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -690 0 1 {name=l125 sig_type=std_logic lab=di_rsel_n6}
C {lab_pin.sym} 2380 -660 0 0 {name=l126 sig_type=std_logic lab=RSEL6}
C {lab_pin.sym} 2420 -630 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -660 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=MP_RSEL6A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 1 {name=l129 sig_type=std_logic lab=rs_mid6}
C {lab_pin.sym} 2580 -500 0 0 {name=l130 sig_type=std_logic lab=di_rsel_n6}
C {lab_pin.sym} 2620 -470 0 1 {name=l131 sig_type=std_logic lab=H6}
C {lab_pin.sym} 2620 -500 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -350 0 0 {name=MP_RSEL6B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -380 0 1 {name=l133 sig_type=std_logic lab=bus}
C {lab_pin.sym} 2580 -350 0 0 {name=l134 sig_type=std_logic lab=di_rsel_n6}
C {lab_pin.sym} 2620 -320 0 1 {name=l135 sig_type=std_logic lab=rs_mid6}
C {lab_pin.sym} 2620 -350 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -800 0 0 {name=MP_RSEL7 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -830 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -800 0 0 {name=l142 sig_type=std_logic lab=RSEL7}
C {lab_pin.sym} 2820 -770 0 1 {name=l143 sig_type=std_logic lab=di_rsel_n7}
C {lab_pin.sym} 2820 -800 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -660 0 0 {name=MN_RSEL7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -690 0 1 {name=l145 sig_type=std_logic lab=di_rsel_n7}
C {lab_pin.sym} 2780 -660 0 0 {name=l146 sig_type=std_logic lab=RSEL7}
C {lab_pin.sym} 2820 -630 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -660 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -500 0 0 {name=MP_RSEL7A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 1 {name=l149 sig_type=std_logic lab=rs_mid7}
C {lab_pin.sym} 2980 -500 0 0 {name=l150 sig_type=std_logic lab=di_rsel_n7}
C {lab_pin.sym} 3020 -470 0 1 {name=l151 sig_type=std_logic lab=H7}
C {lab_pin.sym} 3020 -500 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -350 0 0 {name=MP_RSEL7B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -380 0 1 {name=l153 sig_type=std_logic lab=bus}
C {lab_pin.sym} 2980 -350 0 0 {name=l154 sig_type=std_logic lab=di_rsel_n7}
C {lab_pin.sym} 3020 -320 0 1 {name=l155 sig_type=std_logic lab=rs_mid7}
C {lab_pin.sym} 3020 -350 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_RRST l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l162 sig_type=std_logic lab=RRST}
C {lab_pin.sym} 20 30 0 1 {name=l163 sig_type=std_logic lab=di_rrst_n}
C {lab_pin.sym} 20 0 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN_RRST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l165 sig_type=std_logic lab=di_rrst_n}
C {lab_pin.sym} -20 140 0 0 {name=l166 sig_type=std_logic lab=RRST}
C {lab_pin.sym} 20 170 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {local input buffer} 90 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP_RESET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l170 sig_type=std_logic lab=di_rrst_n}
C {lab_pin.sym} 420 30 0 1 {name=l171 sig_type=std_logic lab=bus}
C {lab_pin.sym} 420 0 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {small: its turn-off charge kicks the floating bus} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP_REN_IN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l174 sig_type=std_logic lab=REN}
C {lab_pin.sym} 820 30 0 1 {name=l175 sig_type=std_logic lab=di_ren_n}
C {lab_pin.sym} 820 0 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=MN_REN_IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l177 sig_type=std_logic lab=di_ren_n}
C {lab_pin.sym} 780 140 0 0 {name=l178 sig_type=std_logic lab=REN}
C {lab_pin.sym} 820 170 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 140 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {local input buffer} 890 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_REN_BUF l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l182 sig_type=std_logic lab=di_ren_n}
C {lab_pin.sym} 1220 30 0 1 {name=l183 sig_type=std_logic lab=di_ren}
C {lab_pin.sym} 1220 0 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 140 0 0 {name=MN_REN_BUF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l185 sig_type=std_logic lab=di_ren}
C {lab_pin.sym} 1180 140 0 0 {name=l186 sig_type=std_logic lab=di_ren_n}
C {lab_pin.sym} 1220 170 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 140 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN_CASC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l189 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 1580 0 0 0 {name=l190 sig_type=std_logic lab=di_ren}
C {lab_pin.sym} 1620 30 0 1 {name=l191 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 1620 0 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {hv cascode: lv drain stays under VDD} 1690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN_OFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l193 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 0 0 0 {name=l194 sig_type=std_logic lab=di_ren_n}
C {lab_pin.sym} 2020 30 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {OUT low when off} 2090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP_DIODE l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l197 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 2380 0 0 0 {name=l198 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 2420 30 0 1 {name=l199 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 2420 0 0 1 {name=l200 sig_type=std_logic lab=VDDR}
T {10 uA diode} 2490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MP_BIAS0 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l201 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 2780 0 0 0 {name=l202 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 2820 30 0 1 {name=l203 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2820 0 0 1 {name=l204 sig_type=std_logic lab=VDDR}
T {6 x 21 uA, two diode fingers each: slews the pad 0.3 V in 5 ns} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 0 0 0 {name=MP_BIAS1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l205 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 3100 0 0 0 {name=l206 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 3140 30 0 1 {name=l207 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3140 0 0 1 {name=l208 sig_type=std_logic lab=VDDR}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 0 0 0 {name=MP_BIAS2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 -30 0 1 {name=l209 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 3420 0 0 0 {name=l210 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 3460 30 0 1 {name=l211 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3460 0 0 1 {name=l212 sig_type=std_logic lab=VDDR}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 0 0 0 {name=MP_BIAS3 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -30 0 1 {name=l213 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 3740 0 0 0 {name=l214 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 3780 30 0 1 {name=l215 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3780 0 0 1 {name=l216 sig_type=std_logic lab=VDDR}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 0 0 0 {name=MP_BIAS4 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 1 {name=l217 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 4060 0 0 0 {name=l218 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 4100 30 0 1 {name=l219 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4100 0 0 1 {name=l220 sig_type=std_logic lab=VDDR}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 0 0 0 {name=MP_BIAS5 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l221 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 4380 0 0 0 {name=l222 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 4420 30 0 1 {name=l223 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4420 0 0 1 {name=l224 sig_type=std_logic lab=VDDR}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MP_FOLLOW l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l225 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 300 0 0 {name=l226 sig_type=std_logic lab=bus}
C {lab_pin.sym} 2420 330 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l228 sig_type=std_logic lab=OUT}
T {125 uA, gm 0.72 mS: C/gm 2.8 ns into 2 pF} 2490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP_RRST_DLY l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l400 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l401 sig_type=std_logic lab=di_rrst_n}
C {lab_pin.sym} 20 430 0 1 {name=l402 sig_type=std_logic lab=di_rrst}
C {lab_pin.sym} 20 400 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MN_RRST_DLY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l404 sig_type=std_logic lab=di_rrst}
C {lab_pin.sym} -20 540 0 0 {name=l405 sig_type=std_logic lab=di_rrst_n}
C {lab_pin.sym} 20 570 0 1 {name=l406 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 540 0 1 {name=l407 sig_type=std_logic lab=VSS}
T {one gate later than MP_RESET's edge} 90 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP_RESET_DUMMY l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l408 sig_type=std_logic lab=bus}
C {lab_pin.sym} 380 400 0 0 {name=l409 sig_type=std_logic lab=di_rrst}
C {lab_pin.sym} 420 430 0 1 {name=l410 sig_type=std_logic lab=bus}
C {lab_pin.sym} 420 400 0 1 {name=l411 sig_type=std_logic lab=VDD}
T {half of MP_RESET, source and drain on the bus: takes back its channel charge} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MN_IDLE l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l420 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l421 sig_type=std_logic lab=di_ren_n}
C {lab_pin.sym} 1620 430 0 1 {name=l422 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 1620 400 0 1 {name=l423 sig_type=std_logic lab=VSS}
T {copy of MN_CASC: IBUF keeps its current and level while REN is low, so isrc is never disturbed} 1690 390 0 0 0.2 0.2 {}
