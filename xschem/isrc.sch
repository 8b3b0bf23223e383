v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -1140 0 0 {name=p3 lab=IREF}
C {ipin.sym} -600 -1120 0 0 {name=p4 lab=RANGE}
C {iopin.sym} -600 -1100 0 0 {name=p5 lab=A}
C {iopin.sym} -600 -1080 0 0 {name=p6 lab=IBUF}
T {isrc: wide-swing cascoded sink, 2 uA units; 14 units in range 1 (28 uA), 8 in range 2 (16 uA)} -600 -1350 0 0 0.4 0.4 {}
T {IREF 10 uA in (5 units), vcas branch 2 uA, IBUF 10 uA out; always on} -600 -1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MC_REF0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=s_ref0}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {reference cascode} 90 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MS_REF0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l5 sig_type=std_logic lab=s_ref0}
C {lab_pin.sym} -20 -650 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -620 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -650 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {unit source, 2 uA} 90 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -800 0 0 {name=MC_REF1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -830 0 1 {name=l11 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 300 -800 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 340 -770 0 1 {name=l13 sig_type=std_logic lab=s_ref1}
C {lab_pin.sym} 340 -800 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -650 0 0 {name=MS_REF1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -680 0 1 {name=l15 sig_type=std_logic lab=s_ref1}
C {lab_pin.sym} 300 -650 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 -620 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -650 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -800 0 0 {name=MC_REF2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -830 0 1 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 -800 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 660 -770 0 1 {name=l23 sig_type=std_logic lab=s_ref2}
C {lab_pin.sym} 660 -800 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -650 0 0 {name=MS_REF2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -680 0 1 {name=l25 sig_type=std_logic lab=s_ref2}
C {lab_pin.sym} 620 -650 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 660 -620 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -650 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -800 0 0 {name=MC_REF3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -830 0 1 {name=l31 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 940 -800 0 0 {name=l32 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 980 -770 0 1 {name=l33 sig_type=std_logic lab=s_ref3}
C {lab_pin.sym} 980 -800 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -650 0 0 {name=MS_REF3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -680 0 1 {name=l35 sig_type=std_logic lab=s_ref3}
C {lab_pin.sym} 940 -650 0 0 {name=l36 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 980 -620 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -650 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=MC_REF4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 1 {name=l41 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1260 -800 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1300 -770 0 1 {name=l43 sig_type=std_logic lab=s_ref4}
C {lab_pin.sym} 1300 -800 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -650 0 0 {name=MS_REF4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -680 0 1 {name=l45 sig_type=std_logic lab=s_ref4}
C {lab_pin.sym} 1260 -650 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1300 -620 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -650 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=MC_ON0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l51 sig_type=std_logic lab=A}
C {lab_pin.sym} 1580 -800 0 0 {name=l52 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1620 -770 0 1 {name=l53 sig_type=std_logic lab=s_on0}
C {lab_pin.sym} 1620 -800 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {Vdsat 0.06 V} 1690 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -650 0 0 {name=MS_ON0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -680 0 1 {name=l55 sig_type=std_logic lab=s_on0}
C {lab_pin.sym} 1580 -650 0 0 {name=l56 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1620 -620 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -650 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {8 units always on} 1690 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -800 0 0 {name=MC_ON1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -830 0 1 {name=l61 sig_type=std_logic lab=A}
C {lab_pin.sym} 1900 -800 0 0 {name=l62 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1940 -770 0 1 {name=l63 sig_type=std_logic lab=s_on1}
C {lab_pin.sym} 1940 -800 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -650 0 0 {name=MS_ON1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -680 0 1 {name=l65 sig_type=std_logic lab=s_on1}
C {lab_pin.sym} 1900 -650 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1940 -620 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -650 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -800 0 0 {name=MC_ON2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -830 0 1 {name=l71 sig_type=std_logic lab=A}
C {lab_pin.sym} 2220 -800 0 0 {name=l72 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2260 -770 0 1 {name=l73 sig_type=std_logic lab=s_on2}
C {lab_pin.sym} 2260 -800 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -650 0 0 {name=MS_ON2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -680 0 1 {name=l75 sig_type=std_logic lab=s_on2}
C {lab_pin.sym} 2220 -650 0 0 {name=l76 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2260 -620 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -650 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -800 0 0 {name=MC_ON3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -830 0 1 {name=l81 sig_type=std_logic lab=A}
C {lab_pin.sym} 2540 -800 0 0 {name=l82 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2580 -770 0 1 {name=l83 sig_type=std_logic lab=s_on3}
C {lab_pin.sym} 2580 -800 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -650 0 0 {name=MS_ON3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -680 0 1 {name=l85 sig_type=std_logic lab=s_on3}
C {lab_pin.sym} 2540 -650 0 0 {name=l86 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2580 -620 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -650 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -800 0 0 {name=MC_ON4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -830 0 1 {name=l91 sig_type=std_logic lab=A}
C {lab_pin.sym} 2860 -800 0 0 {name=l92 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2900 -770 0 1 {name=l93 sig_type=std_logic lab=s_on4}
C {lab_pin.sym} 2900 -800 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -650 0 0 {name=MS_ON4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -680 0 1 {name=l95 sig_type=std_logic lab=s_on4}
C {lab_pin.sym} 2860 -650 0 0 {name=l96 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2900 -620 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 -650 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -800 0 0 {name=MC_ON5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -830 0 1 {name=l101 sig_type=std_logic lab=A}
C {lab_pin.sym} 3180 -800 0 0 {name=l102 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3220 -770 0 1 {name=l103 sig_type=std_logic lab=s_on5}
C {lab_pin.sym} 3220 -800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -650 0 0 {name=MS_ON5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -680 0 1 {name=l105 sig_type=std_logic lab=s_on5}
C {lab_pin.sym} 3180 -650 0 0 {name=l106 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3220 -620 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -650 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -800 0 0 {name=MC_ON6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -830 0 1 {name=l111 sig_type=std_logic lab=A}
C {lab_pin.sym} 3500 -800 0 0 {name=l112 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3540 -770 0 1 {name=l113 sig_type=std_logic lab=s_on6}
C {lab_pin.sym} 3540 -800 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -650 0 0 {name=MS_ON6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -680 0 1 {name=l115 sig_type=std_logic lab=s_on6}
C {lab_pin.sym} 3500 -650 0 0 {name=l116 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3540 -620 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 -650 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -800 0 0 {name=MC_ON7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -830 0 1 {name=l121 sig_type=std_logic lab=A}
C {lab_pin.sym} 3820 -800 0 0 {name=l122 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3860 -770 0 1 {name=l123 sig_type=std_logic lab=s_on7}
C {lab_pin.sym} 3860 -800 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -650 0 0 {name=MS_ON7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -680 0 1 {name=l125 sig_type=std_logic lab=s_on7}
C {lab_pin.sym} 3820 -650 0 0 {name=l126 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3860 -620 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 -650 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 -800 0 0 {name=MC_LEG0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -830 0 1 {name=l131 sig_type=std_logic lab=A}
C {lab_pin.sym} 4140 -800 0 0 {name=l132 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 4180 -770 0 1 {name=l133 sig_type=std_logic lab=s_leg0}
C {lab_pin.sym} 4180 -800 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {gate to VSS in range 2} 4250 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 -650 0 0 {name=MS_LEG0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -680 0 1 {name=l135 sig_type=std_logic lab=s_leg0}
C {lab_pin.sym} 4140 -650 0 0 {name=l136 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4180 -620 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 -650 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {6-unit range leg} 4250 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -800 0 0 {name=MC_LEG1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 -830 0 1 {name=l141 sig_type=std_logic lab=A}
C {lab_pin.sym} 4460 -800 0 0 {name=l142 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 4500 -770 0 1 {name=l143 sig_type=std_logic lab=s_leg1}
C {lab_pin.sym} 4500 -800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -650 0 0 {name=MS_LEG1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 -680 0 1 {name=l145 sig_type=std_logic lab=s_leg1}
C {lab_pin.sym} 4460 -650 0 0 {name=l146 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4500 -620 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 -650 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -800 0 0 {name=MC_LEG2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -830 0 1 {name=l151 sig_type=std_logic lab=A}
C {lab_pin.sym} 4780 -800 0 0 {name=l152 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 4820 -770 0 1 {name=l153 sig_type=std_logic lab=s_leg2}
C {lab_pin.sym} 4820 -800 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -650 0 0 {name=MS_LEG2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -680 0 1 {name=l155 sig_type=std_logic lab=s_leg2}
C {lab_pin.sym} 4780 -650 0 0 {name=l156 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4820 -620 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 -650 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 -800 0 0 {name=MC_LEG3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 -830 0 1 {name=l161 sig_type=std_logic lab=A}
C {lab_pin.sym} 5100 -800 0 0 {name=l162 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 5140 -770 0 1 {name=l163 sig_type=std_logic lab=s_leg3}
C {lab_pin.sym} 5140 -800 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 -650 0 0 {name=MS_LEG3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 -680 0 1 {name=l165 sig_type=std_logic lab=s_leg3}
C {lab_pin.sym} 5100 -650 0 0 {name=l166 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 5140 -620 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5140 -650 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 -800 0 0 {name=MC_LEG4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 -830 0 1 {name=l171 sig_type=std_logic lab=A}
C {lab_pin.sym} 5420 -800 0 0 {name=l172 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 5460 -770 0 1 {name=l173 sig_type=std_logic lab=s_leg4}
C {lab_pin.sym} 5460 -800 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 -650 0 0 {name=MS_LEG4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 -680 0 1 {name=l175 sig_type=std_logic lab=s_leg4}
C {lab_pin.sym} 5420 -650 0 0 {name=l176 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 5460 -620 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5460 -650 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 -800 0 0 {name=MC_LEG5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 -830 0 1 {name=l181 sig_type=std_logic lab=A}
C {lab_pin.sym} 5740 -800 0 0 {name=l182 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 5780 -770 0 1 {name=l183 sig_type=std_logic lab=s_leg5}
C {lab_pin.sym} 5780 -800 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 -650 0 0 {name=MS_LEG5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 -680 0 1 {name=l185 sig_type=std_logic lab=s_leg5}
C {lab_pin.sym} 5740 -650 0 0 {name=l186 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 5780 -620 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 -650 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MS_BUF0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l191 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} -20 -300 0 0 {name=l192 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -270 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {IBUF 10 uA, plain for headroom} 90 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=MS_BUF1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l195 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 300 -300 0 0 {name=l196 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 -270 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -300 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -300 0 0 {name=MS_BUF2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l199 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 620 -300 0 0 {name=l200 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 660 -270 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -300 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -300 0 0 {name=MS_BUF3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l203 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 940 -300 0 0 {name=l204 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 980 -270 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -300 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -300 0 0 {name=MS_BUF4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l207 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 1260 -300 0 0 {name=l208 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1300 -270 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -300 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MS_BIAS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l211 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 -300 0 0 {name=l212 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1820 -270 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {2 uA to the vcas branch} 1890 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MP_BIASD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -300 0 0 {name=l216 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2220 -270 0 1 {name=l217 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2220 -300 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {diode, long for match} 2290 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MP_BIASM l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l220 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2620 -270 0 1 {name=l221 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2620 -300 0 1 {name=l222 sig_type=std_logic lab=VDD}
T {1:1 mirror} 2690 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MN_CASD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l223 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2980 -300 0 0 {name=l224 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3020 -270 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {W/L 1/16 of source, vcas diode} 3090 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_RANGE_IN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l236 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 30 0 1 {name=l237 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 20 0 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN_RANGE_IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l239 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} -20 140 0 0 {name=l240 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 170 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {local input buffer} 90 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP_RANGE_BUF l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l244 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 420 30 0 1 {name=l245 sig_type=std_logic lab=di_range}
C {lab_pin.sym} 420 0 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=MN_RANGE_BUF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l247 sig_type=std_logic lab=di_range}
C {lab_pin.sym} 380 140 0 0 {name=l248 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 420 170 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 140 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN_LEG_ON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l251 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 780 0 0 0 {name=l252 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 820 30 0 1 {name=l253 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 820 0 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {TG, range 1} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_LEG_ON l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l255 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 0 0 0 {name=l256 sig_type=std_logic lab=di_range}
C {lab_pin.sym} 1220 30 0 1 {name=l257 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 1220 0 0 1 {name=l258 sig_type=std_logic lab=VDD}
T {TG, range 1} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_LEG_OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l259 sig_type=std_logic lab=vcas_leg}
C {lab_pin.sym} 1580 0 0 0 {name=l260 sig_type=std_logic lab=di_range}
C {lab_pin.sym} 1620 30 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {leg off in range 2} 1690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=MP_LEG_LIFT0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {range 2: leg sources fed from VDD, cascode at -1 V V_GS, so it leaks nothing into A} 2690 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 270 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 300 0 0 {name=l270 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 2620 330 0 1 {name=l271 sig_type=std_logic lab=s_leg0}
C {lab_pin.sym} 2620 300 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MP_LEG_LIFT1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 300 0 0 {name=l274 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 3020 330 0 1 {name=l275 sig_type=std_logic lab=s_leg1}
C {lab_pin.sym} 3020 300 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 300 0 0 {name=MP_LEG_LIFT2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 300 0 0 {name=l278 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 3420 330 0 1 {name=l279 sig_type=std_logic lab=s_leg2}
C {lab_pin.sym} 3420 300 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 300 0 0 {name=MP_LEG_LIFT3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 300 0 0 {name=l282 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 3820 330 0 1 {name=l283 sig_type=std_logic lab=s_leg3}
C {lab_pin.sym} 3820 300 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 300 0 0 {name=MP_LEG_LIFT4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 300 0 0 {name=l286 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 4220 330 0 1 {name=l287 sig_type=std_logic lab=s_leg4}
C {lab_pin.sym} 4220 300 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 300 0 0 {name=MP_LEG_LIFT5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 270 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4580 300 0 0 {name=l290 sig_type=std_logic lab=di_range_n}
C {lab_pin.sym} 4620 330 0 1 {name=l291 sig_type=std_logic lab=s_leg5}
C {lab_pin.sym} 4620 300 0 1 {name=l292 sig_type=std_logic lab=VDD}
