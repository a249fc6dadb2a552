v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {opin.sym} -400 160 0 0 {name=p5 lab=gp}
C {opin.sym} -400 200 0 0 {name=p6 lab=gn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 280 0 0 {name=p8 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {follower, large area for flicker} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MT11 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l13 lab=mt11}
C {lab_pin.sym} 540 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=vdd}
T {Ib + floating pair, 3 x 50 nA} 580 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MT12 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=gp}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=mt11}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MT21 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l21 lab=mt21}
C {lab_pin.sym} 1580 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1580 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MT22 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=gp}
C {lab_pin.sym} 20 130 0 1 {name=l26 lab=mt21}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 20 160 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MT31 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l29 lab=mt31}
C {lab_pin.sym} 540 130 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 540 160 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 160 0 0 {name=MT32 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l33 lab=gp}
C {lab_pin.sym} 1060 130 0 1 {name=l34 lab=mt31}
C {lab_pin.sym} 1020 160 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 1060 160 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MK11 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1580 190 0 1 {name=l38 lab=mk11}
C {lab_pin.sym} 1540 160 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 1580 160 0 1 {name=l40 lab=vss}
T {Ib sink, 2 x 50 nA, same stacks as MB} 1620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MK12 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l41 lab=mk11}
C {lab_pin.sym} 20 350 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 20 320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MK21 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l45 lab=out}
C {lab_pin.sym} 540 350 0 1 {name=l46 lab=mk21}
C {lab_pin.sym} 500 320 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 540 320 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MK22 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l49 lab=mk21}
C {lab_pin.sym} 1060 350 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1060 320 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 320 0 0 {name=MB1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l53 lab=gn}
C {lab_pin.sym} 1580 350 0 1 {name=l54 lab=mb1}
C {lab_pin.sym} 1540 320 0 0 {name=l55 lab=nbias}
C {lab_pin.sym} 1580 320 0 1 {name=l56 lab=vss}
T {floating pair return, 50 nA} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MB2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l57 lab=mb1}
C {lab_pin.sym} 20 510 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 20 480 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=M5 l=10u w=400u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l61 lab=out}
C {lab_pin.sym} 540 450 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l63 lab=gp}
C {lab_pin.sym} 540 480 0 1 {name=l64 lab=vdd}
T {100 fingers of the 4/10 output copy} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=M6 l=10u w=400u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1060 510 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l67 lab=gn}
C {lab_pin.sym} 1060 480 0 1 {name=l68 lab=vss}
T {100 fingers of the 4/10 output copy} 1100 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 480 0 0 {name=MFP l=10u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 1 {name=l69 lab=lim}
C {lab_pin.sym} 1580 450 0 1 {name=l70 lab=gp}
C {lab_pin.sym} 1540 480 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 1580 480 0 1 {name=l72 lab=vdd}
T {25 nA, about twice MDP} 1620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MFN l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l73 lab=gp}
C {lab_pin.sym} 20 670 0 1 {name=l74 lab=gn}
C {lab_pin.sym} -20 640 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 20 640 0 1 {name=l76 lab=vss}
T {25 nA, about twice MDN} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 640 0 0 {name=ML l=10u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l77 lab=lim}
C {lab_pin.sym} 540 670 0 1 {name=l78 lab=gn}
C {lab_pin.sym} 500 640 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 540 640 0 1 {name=l80 lab=vss}
T {8 x MFN, caps MFP at 8 x MFN so M6 stays under 4 Isb} 580 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=MSN1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l81 lab=msn1}
C {lab_pin.sym} 1060 610 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=l83 lab=pbias}
C {lab_pin.sym} 1060 640 0 1 {name=l84 lab=vdd}
T {12.5 nA} 1100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 640 0 0 {name=MSN2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l85 lab=msn2}
C {lab_pin.sym} 1580 610 0 1 {name=l86 lab=msn1}
C {lab_pin.sym} 1540 640 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 1580 640 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MSN3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l89 lab=msn3}
C {lab_pin.sym} 20 770 0 1 {name=l90 lab=msn2}
C {lab_pin.sym} -20 800 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MSN4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l93 lab=msn4}
C {lab_pin.sym} 540 770 0 1 {name=l94 lab=msn3}
C {lab_pin.sym} 500 800 0 0 {name=l95 lab=pbias}
C {lab_pin.sym} 540 800 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MSN5 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l97 lab=msn5}
C {lab_pin.sym} 1060 770 0 1 {name=l98 lab=msn4}
C {lab_pin.sym} 1020 800 0 0 {name=l99 lab=pbias}
C {lab_pin.sym} 1060 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 800 0 0 {name=MSN6 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l101 lab=msn6}
C {lab_pin.sym} 1580 770 0 1 {name=l102 lab=msn5}
C {lab_pin.sym} 1540 800 0 0 {name=l103 lab=pbias}
C {lab_pin.sym} 1580 800 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MSN7 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l105 lab=msn7}
C {lab_pin.sym} 20 930 0 1 {name=l106 lab=msn6}
C {lab_pin.sym} -20 960 0 0 {name=l107 lab=pbias}
C {lab_pin.sym} 20 960 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 960 0 0 {name=MSN8 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 990 0 1 {name=l109 lab=vbn}
C {lab_pin.sym} 540 930 0 1 {name=l110 lab=msn7}
C {lab_pin.sym} 500 960 0 0 {name=l111 lab=pbias}
C {lab_pin.sym} 540 960 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 960 0 0 {name=MDN l=10u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 1060 990 0 1 {name=l114 lab=dn}
C {lab_pin.sym} 1020 960 0 0 {name=l115 lab=vbn}
C {lab_pin.sym} 1060 960 0 1 {name=l116 lab=vss}
T {MFN at half current, widened to trim Isb to 300 nA} 1100 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 960 0 0 {name=MD6 l=10u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l117 lab=dn}
C {lab_pin.sym} 1580 990 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1540 960 0 0 {name=l119 lab=dn}
C {lab_pin.sym} 1580 960 0 1 {name=l120 lab=vss}
T {4 of the 100 M6 fingers} 1620 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MD5 l=10u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l121 lab=dp}
C {lab_pin.sym} 20 1090 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l123 lab=dp}
C {lab_pin.sym} 20 1120 0 1 {name=l124 lab=vdd}
T {4 of the 100 M5 fingers} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1120 0 0 {name=MDP l=10u w=1.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1150 0 1 {name=l125 lab=vbp}
C {lab_pin.sym} 540 1090 0 1 {name=l126 lab=dp}
C {lab_pin.sym} 500 1120 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} 540 1120 0 1 {name=l128 lab=vdd}
T {MFP at half current, widened to trim Isb to 300 nA} 580 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1120 0 0 {name=MSP1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l129 lab=vbp}
C {lab_pin.sym} 1060 1150 0 1 {name=l130 lab=msp1}
C {lab_pin.sym} 1020 1120 0 0 {name=l131 lab=nbias}
C {lab_pin.sym} 1060 1120 0 1 {name=l132 lab=vss}
T {12.5 nA} 1100 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1120 0 0 {name=MSP2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l133 lab=msp1}
C {lab_pin.sym} 1580 1150 0 1 {name=l134 lab=msp2}
C {lab_pin.sym} 1540 1120 0 0 {name=l135 lab=nbias}
C {lab_pin.sym} 1580 1120 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MSP3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l137 lab=msp2}
C {lab_pin.sym} 20 1310 0 1 {name=l138 lab=msp3}
C {lab_pin.sym} -20 1280 0 0 {name=l139 lab=nbias}
C {lab_pin.sym} 20 1280 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1280 0 0 {name=MSP4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 1 {name=l141 lab=msp3}
C {lab_pin.sym} 540 1310 0 1 {name=l142 lab=msp4}
C {lab_pin.sym} 500 1280 0 0 {name=l143 lab=nbias}
C {lab_pin.sym} 540 1280 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1280 0 0 {name=MSP5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l145 lab=msp4}
C {lab_pin.sym} 1060 1310 0 1 {name=l146 lab=msp5}
C {lab_pin.sym} 1020 1280 0 0 {name=l147 lab=nbias}
C {lab_pin.sym} 1060 1280 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1280 0 0 {name=MSP6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 1 {name=l149 lab=msp5}
C {lab_pin.sym} 1580 1310 0 1 {name=l150 lab=msp6}
C {lab_pin.sym} 1540 1280 0 0 {name=l151 lab=nbias}
C {lab_pin.sym} 1580 1280 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MSP7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l153 lab=msp6}
C {lab_pin.sym} 20 1470 0 1 {name=l154 lab=msp7}
C {lab_pin.sym} -20 1440 0 0 {name=l155 lab=nbias}
C {lab_pin.sym} 20 1440 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1440 0 0 {name=MSP8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l157 lab=msp7}
C {lab_pin.sym} 540 1470 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 500 1440 0 0 {name=l159 lab=nbias}
C {lab_pin.sym} 540 1440 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l161 lab=gp}
C {lab_pin.sym} 0 1630 0 1 {name=l162 lab=vss}
T {wire} 40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1570 0 1 {name=l163 lab=gn}
C {lab_pin.sym} 300 1630 0 1 {name=l164 lab=vss}
T {wire} 340 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l165 lab=out}
C {lab_pin.sym} 600 1630 0 1 {name=l166 lab=vss}
T {wire} 640 1590 0 0 0.2 0.2 {}
T {typed out by xschem/generators/buffer.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}
