v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -1140 0 0 {name=p3 lab=PRE_LATE}
C {ipin.sym} -600 -1120 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -600 -1100 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -600 -1080 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -600 -1060 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -600 -1040 0 0 {name=p8 lab=TRIM4}
C {iopin.sym} -600 -1020 0 0 {name=p9 lab=H}
T {trimdac: 5-bit pedestal trim, binary MIM strings from H to plates driven between the rails} -600 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MP_PRE_OFF l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=PRE_LATE}
C {lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {as the NANDs, five of their inputs} 90 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=MN_PRE_OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l5 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} -20 -660 0 0 {name=l6 sig_type=std_logic lab=PRE_LATE}
C {lab_pin.sym} 20 -630 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -660 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {as the NANDs, five of their inputs} 90 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MP_TRIM0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -800 0 0 {name=l10 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 620 -770 0 1 {name=l11 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 620 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -800 0 0 {name=MP_PLATE0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -830 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -800 0 0 {name=l14 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 880 -770 0 1 {name=l15 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 880 -800 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {as bit 4, the tracks load every plate alike} 950 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -660 0 0 {name=MN_PLATE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -690 0 1 {name=l17 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 580 -660 0 0 {name=l18 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 620 -630 0 1 {name=l19 sig_type=std_logic lab=plate0_stack}
C {lab_pin.sym} 620 -660 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {switching input on top} 690 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -520 0 0 {name=MN_TRIM0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -550 0 1 {name=l21 sig_type=std_logic lab=plate0_stack}
C {lab_pin.sym} 580 -520 0 0 {name=l22 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 620 -490 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -520 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as the top device} 690 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -800 0 0 {name=MP_TRIM1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -800 0 0 {name=l26 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1820 -770 0 1 {name=l27 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1820 -800 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -800 0 0 {name=MP_PLATE1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -830 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 -800 0 0 {name=l30 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 2080 -770 0 1 {name=l31 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 2080 -800 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {as bit 4, the tracks load every plate alike} 2150 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -660 0 0 {name=MN_PLATE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -690 0 1 {name=l33 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1780 -660 0 0 {name=l34 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 1820 -630 0 1 {name=l35 sig_type=std_logic lab=plate1_stack}
C {lab_pin.sym} 1820 -660 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {switching input on top} 1890 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -520 0 0 {name=MN_TRIM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -550 0 1 {name=l37 sig_type=std_logic lab=plate1_stack}
C {lab_pin.sym} 1780 -520 0 0 {name=l38 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1820 -490 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as the top device} 1890 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -800 0 0 {name=MP_TRIM2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -800 0 0 {name=l42 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 3020 -770 0 1 {name=l43 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 3020 -800 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -800 0 0 {name=MP_PLATE2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -830 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3240 -800 0 0 {name=l46 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 3280 -770 0 1 {name=l47 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 3280 -800 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {as bit 4, the tracks load every plate alike} 3350 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -660 0 0 {name=MN_PLATE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -690 0 1 {name=l49 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2980 -660 0 0 {name=l50 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 3020 -630 0 1 {name=l51 sig_type=std_logic lab=plate2_stack}
C {lab_pin.sym} 3020 -660 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {switching input on top} 3090 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -520 0 0 {name=MN_TRIM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -550 0 1 {name=l53 sig_type=std_logic lab=plate2_stack}
C {lab_pin.sym} 2980 -520 0 0 {name=l54 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 3020 -490 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -520 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as the top device} 3090 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -800 0 0 {name=MP_TRIM3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -830 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -800 0 0 {name=l58 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 4220 -770 0 1 {name=l59 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 4220 -800 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 -800 0 0 {name=MP_PLATE3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -830 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4440 -800 0 0 {name=l62 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 4480 -770 0 1 {name=l63 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 4480 -800 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {as bit 4, the tracks load every plate alike} 4550 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -660 0 0 {name=MN_PLATE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -690 0 1 {name=l65 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 4180 -660 0 0 {name=l66 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 4220 -630 0 1 {name=l67 sig_type=std_logic lab=plate3_stack}
C {lab_pin.sym} 4220 -660 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {switching input on top} 4290 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -520 0 0 {name=MN_TRIM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -550 0 1 {name=l69 sig_type=std_logic lab=plate3_stack}
C {lab_pin.sym} 4180 -520 0 0 {name=l70 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 4220 -490 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 -520 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as the top device} 4290 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -800 0 0 {name=MP_TRIM4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -830 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5380 -800 0 0 {name=l74 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 5420 -770 0 1 {name=l75 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 5420 -800 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5660 -800 0 0 {name=MP_PLATE4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5680 -830 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5640 -800 0 0 {name=l78 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 5680 -770 0 1 {name=l79 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 5680 -800 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {69 fF of plate and track: within 0.1% of VSS 1.7 ns after PRE_LATE at ss_cold} 5750 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -660 0 0 {name=MN_PLATE4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -690 0 1 {name=l81 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 5380 -660 0 0 {name=l82 sig_type=std_logic lab=di_pre_off}
C {lab_pin.sym} 5420 -630 0 1 {name=l83 sig_type=std_logic lab=plate4_stack}
C {lab_pin.sym} 5420 -660 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {switching input on top} 5490 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -520 0 0 {name=MN_TRIM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -550 0 1 {name=l85 sig_type=std_logic lab=plate4_stack}
C {lab_pin.sym} 5380 -520 0 0 {name=l86 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 5420 -490 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 -520 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as the top device} 5490 -530 0 0 0.2 0.2 {}
T {Every unit is three MIMs in series from H to its bit's plate, 0.72 fF from the model and 0.73 fF with the drawn wiring. The inner nodes are metal only.} 0 -420 0 0 0.3 0.3 {}
T {The middle MIM is turned over, because the layout shares its Metal5 with the first MIM and its TopMetal1 with the last.} 0 -380 0 0 0.3 0.3 {}
T {The layout places the 31 units on a checkerboard in common centroid, between dummies tied to VSS.} 0 -340 0 0 0.3 0.3 {}
T {bit 0, 1 unit} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C_P0_0_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l89 sig_type=std_logic lab=H}
C {lab_pin.sym} 0 -70 0 1 {name=l90 sig_type=std_logic lab=string0_0_upper}
T {1.15 um square: the kit's smallest MIM (MIM.f)} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_P0_0_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l91 sig_type=std_logic lab=string0_0_lower}
C {lab_pin.sym} 0 30 0 1 {name=l92 sig_type=std_logic lab=string0_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C_P0_0_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l93 sig_type=std_logic lab=string0_0_lower}
C {lab_pin.sym} 0 130 0 1 {name=l94 sig_type=std_logic lab=plate0}
T {bit 1, 2 units} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C_P1_0_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l95 sig_type=std_logic lab=H}
C {lab_pin.sym} 0 330 0 1 {name=l96 sig_type=std_logic lab=string1_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C_P1_0_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l97 sig_type=std_logic lab=string1_0_lower}
C {lab_pin.sym} 0 430 0 1 {name=l98 sig_type=std_logic lab=string1_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C_P1_0_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l99 sig_type=std_logic lab=string1_0_lower}
C {lab_pin.sym} 0 530 0 1 {name=l100 sig_type=std_logic lab=plate1}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C_P1_1_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l101 sig_type=std_logic lab=H}
C {lab_pin.sym} 200 330 0 1 {name=l102 sig_type=std_logic lab=string1_1_upper}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C_P1_1_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l103 sig_type=std_logic lab=string1_1_lower}
C {lab_pin.sym} 200 430 0 1 {name=l104 sig_type=std_logic lab=string1_1_upper}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C_P1_1_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l105 sig_type=std_logic lab=string1_1_lower}
C {lab_pin.sym} 200 530 0 1 {name=l106 sig_type=std_logic lab=plate1}
T {bit 2, 4 units} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C_P2_0_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l107 sig_type=std_logic lab=H}
C {lab_pin.sym} 0 730 0 1 {name=l108 sig_type=std_logic lab=string2_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C_P2_0_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l109 sig_type=std_logic lab=string2_0_lower}
C {lab_pin.sym} 0 830 0 1 {name=l110 sig_type=std_logic lab=string2_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C_P2_0_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l111 sig_type=std_logic lab=string2_0_lower}
C {lab_pin.sym} 0 930 0 1 {name=l112 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=C_P2_1_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l113 sig_type=std_logic lab=H}
C {lab_pin.sym} 200 730 0 1 {name=l114 sig_type=std_logic lab=string2_1_upper}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C_P2_1_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l115 sig_type=std_logic lab=string2_1_lower}
C {lab_pin.sym} 200 830 0 1 {name=l116 sig_type=std_logic lab=string2_1_upper}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=C_P2_1_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 1 {name=l117 sig_type=std_logic lab=string2_1_lower}
C {lab_pin.sym} 200 930 0 1 {name=l118 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C_P2_2_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 1 {name=l119 sig_type=std_logic lab=H}
C {lab_pin.sym} 400 730 0 1 {name=l120 sig_type=std_logic lab=string2_2_upper}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C_P2_2_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l121 sig_type=std_logic lab=string2_2_lower}
C {lab_pin.sym} 400 830 0 1 {name=l122 sig_type=std_logic lab=string2_2_upper}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C_P2_2_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l123 sig_type=std_logic lab=string2_2_lower}
C {lab_pin.sym} 400 930 0 1 {name=l124 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=C_P2_3_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l125 sig_type=std_logic lab=H}
C {lab_pin.sym} 600 730 0 1 {name=l126 sig_type=std_logic lab=string2_3_upper}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C_P2_3_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l127 sig_type=std_logic lab=string2_3_lower}
C {lab_pin.sym} 600 830 0 1 {name=l128 sig_type=std_logic lab=string2_3_upper}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C_P2_3_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l129 sig_type=std_logic lab=string2_3_lower}
C {lab_pin.sym} 600 930 0 1 {name=l130 sig_type=std_logic lab=plate2}
T {bit 3, 8 units} 0 980 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C_P3_0_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l131 sig_type=std_logic lab=H}
C {lab_pin.sym} 0 1130 0 1 {name=l132 sig_type=std_logic lab=string3_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C_P3_0_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l133 sig_type=std_logic lab=string3_0_lower}
C {lab_pin.sym} 0 1230 0 1 {name=l134 sig_type=std_logic lab=string3_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C_P3_0_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l135 sig_type=std_logic lab=string3_0_lower}
C {lab_pin.sym} 0 1330 0 1 {name=l136 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=C_P3_1_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 1 {name=l137 sig_type=std_logic lab=H}
C {lab_pin.sym} 200 1130 0 1 {name=l138 sig_type=std_logic lab=string3_1_upper}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=C_P3_1_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l139 sig_type=std_logic lab=string3_1_lower}
C {lab_pin.sym} 200 1230 0 1 {name=l140 sig_type=std_logic lab=string3_1_upper}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=C_P3_1_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=l141 sig_type=std_logic lab=string3_1_lower}
C {lab_pin.sym} 200 1330 0 1 {name=l142 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=C_P3_2_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 1 {name=l143 sig_type=std_logic lab=H}
C {lab_pin.sym} 400 1130 0 1 {name=l144 sig_type=std_logic lab=string3_2_upper}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C_P3_2_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l145 sig_type=std_logic lab=string3_2_lower}
C {lab_pin.sym} 400 1230 0 1 {name=l146 sig_type=std_logic lab=string3_2_upper}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=C_P3_2_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=l147 sig_type=std_logic lab=string3_2_lower}
C {lab_pin.sym} 400 1330 0 1 {name=l148 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=C_P3_3_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=l149 sig_type=std_logic lab=H}
C {lab_pin.sym} 600 1130 0 1 {name=l150 sig_type=std_logic lab=string3_3_upper}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C_P3_3_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l151 sig_type=std_logic lab=string3_3_lower}
C {lab_pin.sym} 600 1230 0 1 {name=l152 sig_type=std_logic lab=string3_3_upper}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=C_P3_3_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l153 sig_type=std_logic lab=string3_3_lower}
C {lab_pin.sym} 600 1330 0 1 {name=l154 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=C_P3_4_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l155 sig_type=std_logic lab=H}
C {lab_pin.sym} 800 1130 0 1 {name=l156 sig_type=std_logic lab=string3_4_upper}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C_P3_4_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l157 sig_type=std_logic lab=string3_4_lower}
C {lab_pin.sym} 800 1230 0 1 {name=l158 sig_type=std_logic lab=string3_4_upper}
C {sg13g2_pr/cap_cmim.sym} 800 1300 0 0 {name=C_P3_4_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l159 sig_type=std_logic lab=string3_4_lower}
C {lab_pin.sym} 800 1330 0 1 {name=l160 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1000 1100 0 0 {name=C_P3_5_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l161 sig_type=std_logic lab=H}
C {lab_pin.sym} 1000 1130 0 1 {name=l162 sig_type=std_logic lab=string3_5_upper}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=C_P3_5_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l163 sig_type=std_logic lab=string3_5_lower}
C {lab_pin.sym} 1000 1230 0 1 {name=l164 sig_type=std_logic lab=string3_5_upper}
C {sg13g2_pr/cap_cmim.sym} 1000 1300 0 0 {name=C_P3_5_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l165 sig_type=std_logic lab=string3_5_lower}
C {lab_pin.sym} 1000 1330 0 1 {name=l166 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1200 1100 0 0 {name=C_P3_6_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l167 sig_type=std_logic lab=H}
C {lab_pin.sym} 1200 1130 0 1 {name=l168 sig_type=std_logic lab=string3_6_upper}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C_P3_6_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l169 sig_type=std_logic lab=string3_6_lower}
C {lab_pin.sym} 1200 1230 0 1 {name=l170 sig_type=std_logic lab=string3_6_upper}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=C_P3_6_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l171 sig_type=std_logic lab=string3_6_lower}
C {lab_pin.sym} 1200 1330 0 1 {name=l172 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=C_P3_7_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 1 {name=l173 sig_type=std_logic lab=H}
C {lab_pin.sym} 1400 1130 0 1 {name=l174 sig_type=std_logic lab=string3_7_upper}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=C_P3_7_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=l175 sig_type=std_logic lab=string3_7_lower}
C {lab_pin.sym} 1400 1230 0 1 {name=l176 sig_type=std_logic lab=string3_7_upper}
C {sg13g2_pr/cap_cmim.sym} 1400 1300 0 0 {name=C_P3_7_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 1 {name=l177 sig_type=std_logic lab=string3_7_lower}
C {lab_pin.sym} 1400 1330 0 1 {name=l178 sig_type=std_logic lab=plate3}
T {bit 4, 16 units} 0 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C_P4_0_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l179 sig_type=std_logic lab=H}
C {lab_pin.sym} 0 1530 0 1 {name=l180 sig_type=std_logic lab=string4_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C_P4_0_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l181 sig_type=std_logic lab=string4_0_lower}
C {lab_pin.sym} 0 1630 0 1 {name=l182 sig_type=std_logic lab=string4_0_upper}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=C_P4_0_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 1 {name=l183 sig_type=std_logic lab=string4_0_lower}
C {lab_pin.sym} 0 1730 0 1 {name=l184 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=C_P4_1_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 1 {name=l185 sig_type=std_logic lab=H}
C {lab_pin.sym} 200 1530 0 1 {name=l186 sig_type=std_logic lab=string4_1_upper}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=C_P4_1_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 1 {name=l187 sig_type=std_logic lab=string4_1_lower}
C {lab_pin.sym} 200 1630 0 1 {name=l188 sig_type=std_logic lab=string4_1_upper}
C {sg13g2_pr/cap_cmim.sym} 200 1700 0 0 {name=C_P4_1_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1670 0 1 {name=l189 sig_type=std_logic lab=string4_1_lower}
C {lab_pin.sym} 200 1730 0 1 {name=l190 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C_P4_2_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l191 sig_type=std_logic lab=H}
C {lab_pin.sym} 400 1530 0 1 {name=l192 sig_type=std_logic lab=string4_2_upper}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=C_P4_2_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l193 sig_type=std_logic lab=string4_2_lower}
C {lab_pin.sym} 400 1630 0 1 {name=l194 sig_type=std_logic lab=string4_2_upper}
C {sg13g2_pr/cap_cmim.sym} 400 1700 0 0 {name=C_P4_2_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1670 0 1 {name=l195 sig_type=std_logic lab=string4_2_lower}
C {lab_pin.sym} 400 1730 0 1 {name=l196 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=C_P4_3_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=l197 sig_type=std_logic lab=H}
C {lab_pin.sym} 600 1530 0 1 {name=l198 sig_type=std_logic lab=string4_3_upper}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C_P4_3_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l199 sig_type=std_logic lab=string4_3_lower}
C {lab_pin.sym} 600 1630 0 1 {name=l200 sig_type=std_logic lab=string4_3_upper}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=C_P4_3_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 1 {name=l201 sig_type=std_logic lab=string4_3_lower}
C {lab_pin.sym} 600 1730 0 1 {name=l202 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C_P4_4_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l203 sig_type=std_logic lab=H}
C {lab_pin.sym} 800 1530 0 1 {name=l204 sig_type=std_logic lab=string4_4_upper}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=C_P4_4_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l205 sig_type=std_logic lab=string4_4_lower}
C {lab_pin.sym} 800 1630 0 1 {name=l206 sig_type=std_logic lab=string4_4_upper}
C {sg13g2_pr/cap_cmim.sym} 800 1700 0 0 {name=C_P4_4_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 1 {name=l207 sig_type=std_logic lab=string4_4_lower}
C {lab_pin.sym} 800 1730 0 1 {name=l208 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=C_P4_5_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l209 sig_type=std_logic lab=H}
C {lab_pin.sym} 1000 1530 0 1 {name=l210 sig_type=std_logic lab=string4_5_upper}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=C_P4_5_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l211 sig_type=std_logic lab=string4_5_lower}
C {lab_pin.sym} 1000 1630 0 1 {name=l212 sig_type=std_logic lab=string4_5_upper}
C {sg13g2_pr/cap_cmim.sym} 1000 1700 0 0 {name=C_P4_5_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 1 {name=l213 sig_type=std_logic lab=string4_5_lower}
C {lab_pin.sym} 1000 1730 0 1 {name=l214 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C_P4_6_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l215 sig_type=std_logic lab=H}
C {lab_pin.sym} 1200 1530 0 1 {name=l216 sig_type=std_logic lab=string4_6_upper}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=C_P4_6_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l217 sig_type=std_logic lab=string4_6_lower}
C {lab_pin.sym} 1200 1630 0 1 {name=l218 sig_type=std_logic lab=string4_6_upper}
C {sg13g2_pr/cap_cmim.sym} 1200 1700 0 0 {name=C_P4_6_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 1 {name=l219 sig_type=std_logic lab=string4_6_lower}
C {lab_pin.sym} 1200 1730 0 1 {name=l220 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=C_P4_7_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 1 {name=l221 sig_type=std_logic lab=H}
C {lab_pin.sym} 1400 1530 0 1 {name=l222 sig_type=std_logic lab=string4_7_upper}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=C_P4_7_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=l223 sig_type=std_logic lab=string4_7_lower}
C {lab_pin.sym} 1400 1630 0 1 {name=l224 sig_type=std_logic lab=string4_7_upper}
C {sg13g2_pr/cap_cmim.sym} 1400 1700 0 0 {name=C_P4_7_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1670 0 1 {name=l225 sig_type=std_logic lab=string4_7_lower}
C {lab_pin.sym} 1400 1730 0 1 {name=l226 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=C_P4_8_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l227 sig_type=std_logic lab=H}
C {lab_pin.sym} 1600 1530 0 1 {name=l228 sig_type=std_logic lab=string4_8_upper}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=C_P4_8_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 1 {name=l229 sig_type=std_logic lab=string4_8_lower}
C {lab_pin.sym} 1600 1630 0 1 {name=l230 sig_type=std_logic lab=string4_8_upper}
C {sg13g2_pr/cap_cmim.sym} 1600 1700 0 0 {name=C_P4_8_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1670 0 1 {name=l231 sig_type=std_logic lab=string4_8_lower}
C {lab_pin.sym} 1600 1730 0 1 {name=l232 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=C_P4_9_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l233 sig_type=std_logic lab=H}
C {lab_pin.sym} 1800 1530 0 1 {name=l234 sig_type=std_logic lab=string4_9_upper}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=C_P4_9_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l235 sig_type=std_logic lab=string4_9_lower}
C {lab_pin.sym} 1800 1630 0 1 {name=l236 sig_type=std_logic lab=string4_9_upper}
C {sg13g2_pr/cap_cmim.sym} 1800 1700 0 0 {name=C_P4_9_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1670 0 1 {name=l237 sig_type=std_logic lab=string4_9_lower}
C {lab_pin.sym} 1800 1730 0 1 {name=l238 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=C_P4_10_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l239 sig_type=std_logic lab=H}
C {lab_pin.sym} 2000 1530 0 1 {name=l240 sig_type=std_logic lab=string4_10_upper}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=C_P4_10_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 1 {name=l241 sig_type=std_logic lab=string4_10_lower}
C {lab_pin.sym} 2000 1630 0 1 {name=l242 sig_type=std_logic lab=string4_10_upper}
C {sg13g2_pr/cap_cmim.sym} 2000 1700 0 0 {name=C_P4_10_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1670 0 1 {name=l243 sig_type=std_logic lab=string4_10_lower}
C {lab_pin.sym} 2000 1730 0 1 {name=l244 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 2200 1500 0 0 {name=C_P4_11_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 1 {name=l245 sig_type=std_logic lab=H}
C {lab_pin.sym} 2200 1530 0 1 {name=l246 sig_type=std_logic lab=string4_11_upper}
C {sg13g2_pr/cap_cmim.sym} 2200 1600 0 0 {name=C_P4_11_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1570 0 1 {name=l247 sig_type=std_logic lab=string4_11_lower}
C {lab_pin.sym} 2200 1630 0 1 {name=l248 sig_type=std_logic lab=string4_11_upper}
C {sg13g2_pr/cap_cmim.sym} 2200 1700 0 0 {name=C_P4_11_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1670 0 1 {name=l249 sig_type=std_logic lab=string4_11_lower}
C {lab_pin.sym} 2200 1730 0 1 {name=l250 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=C_P4_12_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 1 {name=l251 sig_type=std_logic lab=H}
C {lab_pin.sym} 2400 1530 0 1 {name=l252 sig_type=std_logic lab=string4_12_upper}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=C_P4_12_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l253 sig_type=std_logic lab=string4_12_lower}
C {lab_pin.sym} 2400 1630 0 1 {name=l254 sig_type=std_logic lab=string4_12_upper}
C {sg13g2_pr/cap_cmim.sym} 2400 1700 0 0 {name=C_P4_12_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1670 0 1 {name=l255 sig_type=std_logic lab=string4_12_lower}
C {lab_pin.sym} 2400 1730 0 1 {name=l256 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 2600 1500 0 0 {name=C_P4_13_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1470 0 1 {name=l257 sig_type=std_logic lab=H}
C {lab_pin.sym} 2600 1530 0 1 {name=l258 sig_type=std_logic lab=string4_13_upper}
C {sg13g2_pr/cap_cmim.sym} 2600 1600 0 0 {name=C_P4_13_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1570 0 1 {name=l259 sig_type=std_logic lab=string4_13_lower}
C {lab_pin.sym} 2600 1630 0 1 {name=l260 sig_type=std_logic lab=string4_13_upper}
C {sg13g2_pr/cap_cmim.sym} 2600 1700 0 0 {name=C_P4_13_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1670 0 1 {name=l261 sig_type=std_logic lab=string4_13_lower}
C {lab_pin.sym} 2600 1730 0 1 {name=l262 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 2800 1500 0 0 {name=C_P4_14_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 1 {name=l263 sig_type=std_logic lab=H}
C {lab_pin.sym} 2800 1530 0 1 {name=l264 sig_type=std_logic lab=string4_14_upper}
C {sg13g2_pr/cap_cmim.sym} 2800 1600 0 0 {name=C_P4_14_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1570 0 1 {name=l265 sig_type=std_logic lab=string4_14_lower}
C {lab_pin.sym} 2800 1630 0 1 {name=l266 sig_type=std_logic lab=string4_14_upper}
C {sg13g2_pr/cap_cmim.sym} 2800 1700 0 0 {name=C_P4_14_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1670 0 1 {name=l267 sig_type=std_logic lab=string4_14_lower}
C {lab_pin.sym} 2800 1730 0 1 {name=l268 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 3000 1500 0 0 {name=C_P4_15_1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1470 0 1 {name=l269 sig_type=std_logic lab=H}
C {lab_pin.sym} 3000 1530 0 1 {name=l270 sig_type=std_logic lab=string4_15_upper}
C {sg13g2_pr/cap_cmim.sym} 3000 1600 0 0 {name=C_P4_15_2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1570 0 1 {name=l271 sig_type=std_logic lab=string4_15_lower}
C {lab_pin.sym} 3000 1630 0 1 {name=l272 sig_type=std_logic lab=string4_15_upper}
C {sg13g2_pr/cap_cmim.sym} 3000 1700 0 0 {name=C_P4_15_3 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1670 0 1 {name=l273 sig_type=std_logic lab=string4_15_lower}
C {lab_pin.sym} 3000 1730 0 1 {name=l274 sig_type=std_logic lab=plate4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MP_STACK_HOLD0 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l5000 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -250 0 0 {name=l5001 sig_type=std_logic lab=plate0_stack}
C {lab_pin.sym} 620 -220 0 1 {name=l5002 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -250 0 1 {name=l5003 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MP_STACK_HOLD1 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l5004 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -250 0 0 {name=l5005 sig_type=std_logic lab=plate1_stack}
C {lab_pin.sym} 1820 -220 0 1 {name=l5006 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -250 0 1 {name=l5007 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -250 0 0 {name=MP_STACK_HOLD2 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -280 0 1 {name=l5008 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -250 0 0 {name=l5009 sig_type=std_logic lab=plate2_stack}
C {lab_pin.sym} 3020 -220 0 1 {name=l5010 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -250 0 1 {name=l5011 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -250 0 0 {name=MP_STACK_HOLD3 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -280 0 1 {name=l5012 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -250 0 0 {name=l5013 sig_type=std_logic lab=plate3_stack}
C {lab_pin.sym} 4220 -220 0 1 {name=l5014 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 -250 0 1 {name=l5015 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -250 0 0 {name=MP_STACK_HOLD4 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -280 0 1 {name=l5016 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5380 -250 0 0 {name=l5017 sig_type=std_logic lab=plate4_stack}
C {lab_pin.sym} 5420 -220 0 1 {name=l5018 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5420 -250 0 1 {name=l5019 sig_type=std_logic lab=VDD}
T {inverted while the stack node sits at VSS, so a falling TRIM cannot kick it below VSS} 600 -180 0 0 0.2 0.2 {}
