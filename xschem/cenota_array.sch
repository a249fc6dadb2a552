v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ra}
C {iopin.sym} -400 120 0 0 {name=p4 lab=rb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=nbias}
C {ipin.sym} -400 320 0 0 {name=p9 lab=pbias}
T {ARRAY BASE} -200 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MA1 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=ra}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MB1 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=rb}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -100 0 0 {name=MA2 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l9 lab=ra}
C {lab_pin.sym} 140 -100 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 180 -70 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 180 -100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 60 0 0 {name=MB2 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 140 60 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 180 90 0 1 {name=l15 lab=rb}
C {lab_pin.sym} 180 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -100 0 0 {name=MA3 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l17 lab=ra}
C {lab_pin.sym} 300 -100 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 340 -70 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 340 -100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 60 0 0 {name=MB3 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 300 60 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 340 90 0 1 {name=l23 lab=rb}
C {lab_pin.sym} 340 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=MA4 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l25 lab=ra}
C {lab_pin.sym} 460 -100 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 500 -70 0 1 {name=l27 lab=mid}
C {lab_pin.sym} 500 -100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 60 0 0 {name=MB4 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l29 lab=mid}
C {lab_pin.sym} 460 60 0 0 {name=l30 lab=vg}
C {lab_pin.sym} 500 90 0 1 {name=l31 lab=rb}
C {lab_pin.sym} 500 60 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -100 0 0 {name=MA5 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l33 lab=ra}
C {lab_pin.sym} 620 -100 0 0 {name=l34 lab=vg}
C {lab_pin.sym} 660 -70 0 1 {name=l35 lab=mid}
C {lab_pin.sym} 660 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 0 {name=MB5 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 620 60 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 660 90 0 1 {name=l39 lab=rb}
C {lab_pin.sym} 660 60 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MA6 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l41 lab=ra}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 820 -70 0 1 {name=l43 lab=mid}
C {lab_pin.sym} 820 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 60 0 0 {name=MB6 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 780 60 0 0 {name=l46 lab=vg}
C {lab_pin.sym} 820 90 0 1 {name=l47 lab=rb}
C {lab_pin.sym} 820 60 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=MA7 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l49 lab=ra}
C {lab_pin.sym} 940 -100 0 0 {name=l50 lab=vg}
C {lab_pin.sym} 980 -70 0 1 {name=l51 lab=mid}
C {lab_pin.sym} 980 -100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 60 0 0 {name=MB7 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l53 lab=mid}
C {lab_pin.sym} 940 60 0 0 {name=l54 lab=vg}
C {lab_pin.sym} 980 90 0 1 {name=l55 lab=rb}
C {lab_pin.sym} 980 60 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -100 0 0 {name=MA8 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -130 0 1 {name=l57 lab=ra}
C {lab_pin.sym} 1100 -100 0 0 {name=l58 lab=vg}
C {lab_pin.sym} 1140 -70 0 1 {name=l59 lab=mid}
C {lab_pin.sym} 1140 -100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 60 0 0 {name=MB8 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l61 lab=mid}
C {lab_pin.sym} 1100 60 0 0 {name=l62 lab=vg}
C {lab_pin.sym} 1140 90 0 1 {name=l63 lab=rb}
C {lab_pin.sym} 1140 60 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -100 0 0 {name=MA9 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l65 lab=ra}
C {lab_pin.sym} 1260 -100 0 0 {name=l66 lab=vg}
C {lab_pin.sym} 1300 -70 0 1 {name=l67 lab=mid}
C {lab_pin.sym} 1300 -100 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 60 0 0 {name=MB9 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l69 lab=mid}
C {lab_pin.sym} 1260 60 0 0 {name=l70 lab=vg}
C {lab_pin.sym} 1300 90 0 1 {name=l71 lab=rb}
C {lab_pin.sym} 1300 60 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -100 0 0 {name=MA10 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -130 0 1 {name=l73 lab=ra}
C {lab_pin.sym} 1420 -100 0 0 {name=l74 lab=vg}
C {lab_pin.sym} 1460 -70 0 1 {name=l75 lab=mid}
C {lab_pin.sym} 1460 -100 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 60 0 0 {name=MB10 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l77 lab=mid}
C {lab_pin.sym} 1420 60 0 0 {name=l78 lab=vg}
C {lab_pin.sym} 1460 90 0 1 {name=l79 lab=rb}
C {lab_pin.sym} 1460 60 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MA11 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l81 lab=ra}
C {lab_pin.sym} 1580 -100 0 0 {name=l82 lab=vg}
C {lab_pin.sym} 1620 -70 0 1 {name=l83 lab=mid}
C {lab_pin.sym} 1620 -100 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 60 0 0 {name=MB11 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l85 lab=mid}
C {lab_pin.sym} 1580 60 0 0 {name=l86 lab=vg}
C {lab_pin.sym} 1620 90 0 1 {name=l87 lab=rb}
C {lab_pin.sym} 1620 60 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -100 0 0 {name=MA12 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -130 0 1 {name=l89 lab=ra}
C {lab_pin.sym} 1740 -100 0 0 {name=l90 lab=vg}
C {lab_pin.sym} 1780 -70 0 1 {name=l91 lab=mid}
C {lab_pin.sym} 1780 -100 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 60 0 0 {name=MB12 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l93 lab=mid}
C {lab_pin.sym} 1740 60 0 0 {name=l94 lab=vg}
C {lab_pin.sym} 1780 90 0 1 {name=l95 lab=rb}
C {lab_pin.sym} 1780 60 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -100 0 0 {name=MA13 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -130 0 1 {name=l97 lab=ra}
C {lab_pin.sym} 1900 -100 0 0 {name=l98 lab=vg}
C {lab_pin.sym} 1940 -70 0 1 {name=l99 lab=mid}
C {lab_pin.sym} 1940 -100 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 60 0 0 {name=MB13 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l101 lab=mid}
C {lab_pin.sym} 1900 60 0 0 {name=l102 lab=vg}
C {lab_pin.sym} 1940 90 0 1 {name=l103 lab=rb}
C {lab_pin.sym} 1940 60 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -100 0 0 {name=MA14 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l105 lab=ra}
C {lab_pin.sym} 2060 -100 0 0 {name=l106 lab=vg}
C {lab_pin.sym} 2100 -70 0 1 {name=l107 lab=mid}
C {lab_pin.sym} 2100 -100 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 60 0 0 {name=MB14 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l109 lab=mid}
C {lab_pin.sym} 2060 60 0 0 {name=l110 lab=vg}
C {lab_pin.sym} 2100 90 0 1 {name=l111 lab=rb}
C {lab_pin.sym} 2100 60 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -100 0 0 {name=MA15 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -130 0 1 {name=l113 lab=ra}
C {lab_pin.sym} 2220 -100 0 0 {name=l114 lab=vg}
C {lab_pin.sym} 2260 -70 0 1 {name=l115 lab=mid}
C {lab_pin.sym} 2260 -100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 60 0 0 {name=MB15 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l117 lab=mid}
C {lab_pin.sym} 2220 60 0 0 {name=l118 lab=vg}
C {lab_pin.sym} 2260 90 0 1 {name=l119 lab=rb}
C {lab_pin.sym} 2260 60 0 1 {name=l120 lab=vss}
T {unit half of the replica geometry, 15 units set R at code 0} 2400 -110 0 0 0.2 0.2 {}
T {CODE BRANCHES} -200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MA16 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l121 lab=ra}
C {lab_pin.sym} -20 240 0 0 {name=l122 lab=vg}
C {lab_pin.sym} 20 270 0 1 {name=l123 lab=mid0a}
C {lab_pin.sym} 20 240 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=MB16 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l125 lab=mid0b}
C {lab_pin.sym} 940 240 0 0 {name=l126 lab=vg}
C {lab_pin.sym} 980 270 0 1 {name=l127 lab=rb}
C {lab_pin.sym} 980 240 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 240 0 0 {name=MA17 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 210 0 1 {name=l129 lab=ra}
C {lab_pin.sym} 140 240 0 0 {name=l130 lab=vg}
C {lab_pin.sym} 180 270 0 1 {name=l131 lab=mid0a}
C {lab_pin.sym} 180 240 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 240 0 0 {name=MB17 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 1 {name=l133 lab=mid0b}
C {lab_pin.sym} 1100 240 0 0 {name=l134 lab=vg}
C {lab_pin.sym} 1140 270 0 1 {name=l135 lab=rb}
C {lab_pin.sym} 1140 240 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 240 0 0 {name=MS0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l137 lab=mid0a}
C {lab_pin.sym} 1740 240 0 0 {name=l138 lab=b0}
C {lab_pin.sym} 1780 270 0 1 {name=l139 lab=mid0b}
C {lab_pin.sym} 1780 240 0 1 {name=l140 lab=vss}
T {under 1% of the branch R at 3.0 V} 1820 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MA18 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l141 lab=ra}
C {lab_pin.sym} -20 400 0 0 {name=l142 lab=vg}
C {lab_pin.sym} 20 430 0 1 {name=l143 lab=mid1a}
C {lab_pin.sym} 20 400 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MB18 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l145 lab=mid1b}
C {lab_pin.sym} 940 400 0 0 {name=l146 lab=vg}
C {lab_pin.sym} 980 430 0 1 {name=l147 lab=rb}
C {lab_pin.sym} 980 400 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 400 0 0 {name=MA19 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 1 {name=l149 lab=ra}
C {lab_pin.sym} 140 400 0 0 {name=l150 lab=vg}
C {lab_pin.sym} 180 430 0 1 {name=l151 lab=mid1a}
C {lab_pin.sym} 180 400 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 400 0 0 {name=MB19 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l153 lab=mid1b}
C {lab_pin.sym} 1100 400 0 0 {name=l154 lab=vg}
C {lab_pin.sym} 1140 430 0 1 {name=l155 lab=rb}
C {lab_pin.sym} 1140 400 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MA20 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l157 lab=ra}
C {lab_pin.sym} 300 400 0 0 {name=l158 lab=vg}
C {lab_pin.sym} 340 430 0 1 {name=l159 lab=mid1a}
C {lab_pin.sym} 340 400 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 400 0 0 {name=MB20 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l161 lab=mid1b}
C {lab_pin.sym} 1260 400 0 0 {name=l162 lab=vg}
C {lab_pin.sym} 1300 430 0 1 {name=l163 lab=rb}
C {lab_pin.sym} 1300 400 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MA21 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l165 lab=ra}
C {lab_pin.sym} 460 400 0 0 {name=l166 lab=vg}
C {lab_pin.sym} 500 430 0 1 {name=l167 lab=mid1a}
C {lab_pin.sym} 500 400 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MB21 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l169 lab=mid1b}
C {lab_pin.sym} 1420 400 0 0 {name=l170 lab=vg}
C {lab_pin.sym} 1460 430 0 1 {name=l171 lab=rb}
C {lab_pin.sym} 1460 400 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 1 {name=l173 lab=mid1a}
C {lab_pin.sym} 1740 400 0 0 {name=l174 lab=b1}
C {lab_pin.sym} 1780 430 0 1 {name=l175 lab=mid1b}
C {lab_pin.sym} 1780 400 0 1 {name=l176 lab=vss}
T {under 1% of the branch R at 3.0 V} 1820 430 0 0 0.2 0.2 {}
T {GATE REPLICA} -200 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MR1 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l177 lab=vg}
C {lab_pin.sym} -20 660 0 0 {name=l178 lab=vg}
C {lab_pin.sym} 20 690 0 1 {name=l179 lab=mid}
C {lab_pin.sym} 20 660 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 660 0 0 {name=MR2 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 630 0 1 {name=l181 lab=vg}
C {lab_pin.sym} 140 660 0 0 {name=l182 lab=vg}
C {lab_pin.sym} 180 690 0 1 {name=l183 lab=mid}
C {lab_pin.sym} 180 660 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 660 0 0 {name=MR3 l=84u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l185 lab=vg}
C {lab_pin.sym} 300 660 0 0 {name=l186 lab=vg}
C {lab_pin.sym} 340 690 0 1 {name=l187 lab=mid}
C {lab_pin.sym} 340 660 0 1 {name=l188 lab=vss}
T {three array halves, 0.48 V overdrive at 100 nA} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 660 0 0 {name=MPG l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l189 lab=vg}
C {lab_pin.sym} 620 660 0 0 {name=l190 lab=pbias}
C {lab_pin.sym} 660 630 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 660 660 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 660 0 0 {name=MNG l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l193 lab=mid}
C {lab_pin.sym} 780 660 0 0 {name=l194 lab=nbias}
C {lab_pin.sym} 820 690 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l196 lab=vss}
T {unit sources, IG in and out of mid} 640 720 0 0 0.2 0.2 {}
T {B2 CURRENT} -200 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=MN2R l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l197 lab=pmir}
C {lab_pin.sym} -20 920 0 0 {name=l198 lab=nbias}
C {lab_pin.sym} 20 950 0 1 {name=l199 lab=sw2}
C {lab_pin.sym} 20 920 0 1 {name=l200 lab=vss}
T {1/4 unit keeps the b2 overhead at 25 nA} -60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 920 0 0 {name=MP2D l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 950 0 1 {name=l201 lab=pmir}
C {lab_pin.sym} 140 920 0 0 {name=l202 lab=pmir}
C {lab_pin.sym} 180 890 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 180 920 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 920 0 0 {name=MP2M1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 950 0 1 {name=l205 lab=vg}
C {lab_pin.sym} 300 920 0 0 {name=l206 lab=pmir}
C {lab_pin.sym} 340 890 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 340 920 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 920 0 0 {name=MP2M2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 950 0 1 {name=l209 lab=vg}
C {lab_pin.sym} 460 920 0 0 {name=l210 lab=pmir}
C {lab_pin.sym} 500 890 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 500 920 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 920 0 0 {name=MP2M3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 950 0 1 {name=l213 lab=vg}
C {lab_pin.sym} 620 920 0 0 {name=l214 lab=pmir}
C {lab_pin.sym} 660 890 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 660 920 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 920 0 0 {name=MP2M4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l217 lab=vg}
C {lab_pin.sym} 780 920 0 0 {name=l218 lab=pmir}
C {lab_pin.sym} 820 890 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 820 920 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 920 0 0 {name=MP2M5 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 950 0 1 {name=l221 lab=vg}
C {lab_pin.sym} 940 920 0 0 {name=l222 lab=pmir}
C {lab_pin.sym} 980 890 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 980 920 0 1 {name=l224 lab=vdd}
T {5 units, extra IG of 1.25 x 100 nA sets the b2 gain} 320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 920 0 0 {name=MN2S1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 890 0 1 {name=l225 lab=mid}
C {lab_pin.sym} 1260 920 0 0 {name=l226 lab=nbias}
C {lab_pin.sym} 1300 950 0 1 {name=l227 lab=sw2}
C {lab_pin.sym} 1300 920 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 920 0 0 {name=MN2S2 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 890 0 1 {name=l229 lab=mid}
C {lab_pin.sym} 1420 920 0 0 {name=l230 lab=nbias}
C {lab_pin.sym} 1460 950 0 1 {name=l231 lab=sw2}
C {lab_pin.sym} 1460 920 0 1 {name=l232 lab=vss}
T {1 + 1/4 unit, returns the extra IG} 1280 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 920 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 890 0 1 {name=l233 lab=sw2}
C {lab_pin.sym} 1580 920 0 0 {name=l234 lab=b2}
C {lab_pin.sym} 1620 950 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1620 920 0 1 {name=l236 lab=vss}
T {WIRE LOAD} -200 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1160 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1130 0 1 {name=l237 lab=ra}
C {lab_pin.sym} 0 1190 0 1 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 1160 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 160 1130 0 1 {name=l239 lab=rb}
C {lab_pin.sym} 160 1190 0 1 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1160 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l241 lab=mid}
C {lab_pin.sym} 320 1190 0 1 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1160 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 1130 0 1 {name=l243 lab=vg}
C {lab_pin.sym} 480 1190 0 1 {name=l244 lab=vss}
T {estimated routing along the array} 640 1150 0 0 0.2 0.2 {}
T {typed out by xschem/generators/array.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}
