v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {opin.sym} -300 160 0 0 {name=p5 lab=enb}
C {opin.sym} -300 200 0 0 {name=p6 lab=ibias0}
C {opin.sym} -300 240 0 0 {name=p7 lab=ibias1}
C {opin.sym} -300 280 0 0 {name=p8 lab=ibias2}
C {opin.sym} -300 320 0 0 {name=p9 lab=ibias3}
C {opin.sym} -300 360 0 0 {name=p10 lab=ibias4}
C {opin.sym} -300 400 0 0 {name=p11 lab=ibias5}
C {opin.sym} -300 440 0 0 {name=p12 lab=ibias6}
C {opin.sym} -300 480 0 0 {name=p13 lab=ibias7}
C {opin.sym} -300 520 0 0 {name=p14 lab=ibias8}
C {opin.sym} -300 560 0 0 {name=p15 lab=ibias9}
C {opin.sym} -300 600 0 0 {name=p16 lab=ibias10}
C {opin.sym} -300 640 0 0 {name=p17 lab=ibias11}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MIN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MOFF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {takes iref to vss, 2 mV at 1 uA} 800 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MUB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MUC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=pc}
C {lab_pin.sym} 1700 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=en}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MR0 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=iref}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {ten units of the OTA nbias device} 2060 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=MR1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 2540 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2500 0 0 0 {name=l27 lab=iref}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 0 0 0 {name=MR2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l29 lab=iref}
C {lab_pin.sym} 2960 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MR3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MR4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l37 lab=iref}
C {lab_pin.sym} 440 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 400 200 0 0 {name=l39 lab=iref}
C {lab_pin.sym} 440 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MR5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l41 lab=iref}
C {lab_pin.sym} 860 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l43 lab=iref}
C {lab_pin.sym} 860 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MR6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l45 lab=iref}
C {lab_pin.sym} 1280 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1240 200 0 0 {name=l47 lab=iref}
C {lab_pin.sym} 1280 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MR7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l49 lab=iref}
C {lab_pin.sym} 1700 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l51 lab=iref}
C {lab_pin.sym} 1700 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MR8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l53 lab=iref}
C {lab_pin.sym} 2120 230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l55 lab=iref}
C {lab_pin.sym} 2120 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 200 0 0 {name=MR9 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 170 0 1 {name=l57 lab=iref}
C {lab_pin.sym} 2540 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2500 200 0 0 {name=l59 lab=iref}
C {lab_pin.sym} 2540 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 200 0 0 {name=MN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 170 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 2960 230 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2920 200 0 0 {name=l63 lab=iref}
C {lab_pin.sym} 2960 200 0 1 {name=l64 lab=vss}
T {one unit, 100 nA} 2900 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPR l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=pr}
C {lab_pin.sym} 20 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
T {OTA pbias unit} -40 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MPRC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l69 lab=pb}
C {lab_pin.sym} 440 370 0 1 {name=l70 lab=pr}
C {lab_pin.sym} 400 400 0 0 {name=l71 lab=pc}
C {lab_pin.sym} 440 400 0 1 {name=l72 lab=vdd}
T {short cascodes keep pc light for start-up} 380 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MN2 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l73 lab=pc}
C {lab_pin.sym} 860 430 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l75 lab=iref}
C {lab_pin.sym} 860 400 0 1 {name=l76 lab=vss}
T {25 nA for the cascode bias} 800 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=MPC1 l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l77 lab=pcu}
C {lab_pin.sym} 1280 370 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1240 400 0 0 {name=l79 lab=pcu}
C {lab_pin.sym} 1280 400 0 1 {name=l80 lab=vdd}
T {quarter density, same VSG as MPR} 1220 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MPC2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l81 lab=pc}
C {lab_pin.sym} 1700 370 0 1 {name=l82 lab=pcu}
C {lab_pin.sym} 1660 400 0 0 {name=l83 lab=pc}
C {lab_pin.sym} 1700 400 0 1 {name=l84 lab=vdd}
T {same density and body bias as the cascodes} 1640 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MO0 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l85 lab=po0}
C {lab_pin.sym} 2120 370 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l87 lab=pb}
C {lab_pin.sym} 2120 400 0 1 {name=l88 lab=vdd}
T {copy of MPR} 2060 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 400 0 0 {name=MOC0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 430 0 1 {name=l89 lab=ibias0}
C {lab_pin.sym} 2540 370 0 1 {name=l90 lab=po0}
C {lab_pin.sym} 2500 400 0 0 {name=l91 lab=pc}
C {lab_pin.sym} 2540 400 0 1 {name=l92 lab=vdd}
T {cascode, holds 2% over supply} 2480 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 400 0 0 {name=MO1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 430 0 1 {name=l93 lab=po1}
C {lab_pin.sym} 2960 370 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2920 400 0 0 {name=l95 lab=pb}
C {lab_pin.sym} 2960 400 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MOC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=ibias1}
C {lab_pin.sym} 20 570 0 1 {name=l98 lab=po1}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=pc}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MO2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l101 lab=po2}
C {lab_pin.sym} 440 570 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 400 600 0 0 {name=l103 lab=pb}
C {lab_pin.sym} 440 600 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MOC2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l105 lab=ibias2}
C {lab_pin.sym} 860 570 0 1 {name=l106 lab=po2}
C {lab_pin.sym} 820 600 0 0 {name=l107 lab=pc}
C {lab_pin.sym} 860 600 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MO3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l109 lab=po3}
C {lab_pin.sym} 1280 570 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1240 600 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 1280 600 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MOC3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l113 lab=ibias3}
C {lab_pin.sym} 1700 570 0 1 {name=l114 lab=po3}
C {lab_pin.sym} 1660 600 0 0 {name=l115 lab=pc}
C {lab_pin.sym} 1700 600 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MO4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l117 lab=po4}
C {lab_pin.sym} 2120 570 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l119 lab=pb}
C {lab_pin.sym} 2120 600 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 600 0 0 {name=MOC4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 630 0 1 {name=l121 lab=ibias4}
C {lab_pin.sym} 2540 570 0 1 {name=l122 lab=po4}
C {lab_pin.sym} 2500 600 0 0 {name=l123 lab=pc}
C {lab_pin.sym} 2540 600 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 600 0 0 {name=MO5 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 630 0 1 {name=l125 lab=po5}
C {lab_pin.sym} 2960 570 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2920 600 0 0 {name=l127 lab=pb}
C {lab_pin.sym} 2960 600 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MOC5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=ibias5}
C {lab_pin.sym} 20 770 0 1 {name=l130 lab=po5}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=pc}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MO6 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l133 lab=po6}
C {lab_pin.sym} 440 770 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 400 800 0 0 {name=l135 lab=pb}
C {lab_pin.sym} 440 800 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=MOC6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l137 lab=ibias6}
C {lab_pin.sym} 860 770 0 1 {name=l138 lab=po6}
C {lab_pin.sym} 820 800 0 0 {name=l139 lab=pc}
C {lab_pin.sym} 860 800 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=MO7 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 1 {name=l141 lab=po7}
C {lab_pin.sym} 1280 770 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1240 800 0 0 {name=l143 lab=pb}
C {lab_pin.sym} 1280 800 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=MOC7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l145 lab=ibias7}
C {lab_pin.sym} 1700 770 0 1 {name=l146 lab=po7}
C {lab_pin.sym} 1660 800 0 0 {name=l147 lab=pc}
C {lab_pin.sym} 1700 800 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=MO8 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l149 lab=po8}
C {lab_pin.sym} 2120 770 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l151 lab=pb}
C {lab_pin.sym} 2120 800 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 800 0 0 {name=MOC8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 830 0 1 {name=l153 lab=ibias8}
C {lab_pin.sym} 2540 770 0 1 {name=l154 lab=po8}
C {lab_pin.sym} 2500 800 0 0 {name=l155 lab=pc}
C {lab_pin.sym} 2540 800 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 800 0 0 {name=MO9 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 830 0 1 {name=l157 lab=po9}
C {lab_pin.sym} 2960 770 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 2920 800 0 0 {name=l159 lab=pb}
C {lab_pin.sym} 2960 800 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MOC9 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l161 lab=ibias9}
C {lab_pin.sym} 20 970 0 1 {name=l162 lab=po9}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=pc}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MO10 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l165 lab=po10}
C {lab_pin.sym} 440 970 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 400 1000 0 0 {name=l167 lab=pb}
C {lab_pin.sym} 440 1000 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1000 0 0 {name=MOC10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=l169 lab=ibias10}
C {lab_pin.sym} 860 970 0 1 {name=l170 lab=po10}
C {lab_pin.sym} 820 1000 0 0 {name=l171 lab=pc}
C {lab_pin.sym} 860 1000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=MO11 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=l173 lab=po11}
C {lab_pin.sym} 1280 970 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1240 1000 0 0 {name=l175 lab=pb}
C {lab_pin.sym} 1280 1000 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=MOC11 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l177 lab=ibias11}
C {lab_pin.sym} 1700 970 0 1 {name=l178 lab=po11}
C {lab_pin.sym} 1660 1000 0 0 {name=l179 lab=pc}
C {lab_pin.sym} 1700 1000 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=CWPB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l181 lab=pb}
C {lab_pin.sym} 2100 1030 0 1 {name=l182 lab=vdd}
T {runs past all twelve outputs} 2060 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1000 0 0 {name=CWPC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l183 lab=pc}
C {lab_pin.sym} 2520 1030 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2940 1000 0 0 {name=CWREF model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2940 970 0 1 {name=l185 lab=iref}
C {lab_pin.sym} 2940 1030 0 1 {name=l186 lab=vss}
T {typed out by xschem/generators/bias.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}
