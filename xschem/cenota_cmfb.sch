v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=senp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=senn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vcm}
C {opin.sym} -300 200 0 0 {name=p6 lab=cp}
C {opin.sym} -300 240 0 0 {name=p7 lab=cn}
C {ipin.sym} -300 280 0 0 {name=p8 lab=nbias}
C {ipin.sym} -300 320 0 0 {name=p9 lab=pbias}
C {ipin.sym} -300 360 0 0 {name=p10 lab=en}
C {ipin.sym} -300 400 0 0 {name=p11 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MTA l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ta}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1/4 of nbias, 25 nA tail} -40 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MTB l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=tb}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MA1 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=ta}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=senp}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {long pair, linear to +-100 mV of common-mode error} 800 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MA2 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=ta}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MB1 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=tb}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=senn}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MB2 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=y}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=tb}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPX l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=x}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=x}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {small gate area keeps the x pole near 70 kHz} -40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=MPXP l=20u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=cp}
C {lab_pin.sym} 440 170 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l31 lab=x}
C {lab_pin.sym} 440 200 0 1 {name=l32 lab=vdd}
T {x4 copy in four fingers, strong inversion for low gm} 380 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MPXN l=20u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=cn}
C {lab_pin.sym} 860 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l35 lab=x}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=MPY l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=y}
C {lab_pin.sym} 1280 170 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1240 200 0 0 {name=l39 lab=y}
C {lab_pin.sym} 1280 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MPYZ l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 lab=z}
C {lab_pin.sym} 1700 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1660 200 0 0 {name=l43 lab=y}
C {lab_pin.sym} 1700 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MNZ l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l45 lab=z}
C {lab_pin.sym} 2120 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l47 lab=z}
C {lab_pin.sym} 2120 200 0 1 {name=l48 lab=vss}
T {NMOS needs twice the length for the same low gm} 2060 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNZP l=40u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=cp}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=z}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {x4 copy in four fingers, strong inversion for low gm} -40 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=MNZN l=40u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l53 lab=cn}
C {lab_pin.sym} 440 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 400 400 0 0 {name=l55 lab=z}
C {lab_pin.sym} 440 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MLS l=80u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l57 lab=ls}
C {lab_pin.sym} 860 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 860 400 0 1 {name=l60 lab=vss}
T {12.5 nA} 800 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=MLF l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 430 0 1 {name=l62 lab=ls}
C {lab_pin.sym} 1240 400 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 1280 400 0 1 {name=l64 lab=vss}
T {narrow follower, VGS exceeds MLR by 0.3 V} 1220 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MLR l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l65 lab=lm}
C {lab_pin.sym} 1700 430 0 1 {name=l66 lab=ls}
C {lab_pin.sym} 1660 400 0 0 {name=l67 lab=lm}
C {lab_pin.sym} 1700 400 0 1 {name=l68 lab=vss}
T {wide, weak inversion} 1640 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MLC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l69 lab=vl}
C {lab_pin.sym} 2120 430 0 1 {name=l70 lab=lm}
C {lab_pin.sym} 2080 400 0 0 {name=l71 lab=vl}
C {lab_pin.sym} 2120 400 0 1 {name=l72 lab=vss}
T {replica of the clamps} 2060 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MLB l=160u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=vl}
C {lab_pin.sym} 20 570 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {1/16 of pbias, sets the onset current} -40 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MLCP l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l77 lab=ldp}
C {lab_pin.sym} 440 630 0 1 {name=l78 lab=senp}
C {lab_pin.sym} 400 600 0 0 {name=l79 lab=vl}
C {lab_pin.sym} 440 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MLCN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l81 lab=ldn}
C {lab_pin.sym} 860 630 0 1 {name=l82 lab=senn}
C {lab_pin.sym} 820 600 0 0 {name=l83 lab=vl}
C {lab_pin.sym} 860 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MLLP1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=ldp}
C {lab_pin.sym} 1280 570 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1240 600 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 1280 600 0 1 {name=l88 lab=vdd}
T {two units limit the clamp to 200 nA} 1220 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MLLP2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=ldp}
C {lab_pin.sym} 1700 570 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1660 600 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 1700 600 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MLLN1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=ldn}
C {lab_pin.sym} 2120 570 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l95 lab=pbias}
C {lab_pin.sym} 2120 600 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MLLN2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=ldn}
C {lab_pin.sym} 20 770 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l99 lab=pbias}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MHS l=80u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l101 lab=hs}
C {lab_pin.sym} 440 770 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 400 800 0 0 {name=l103 lab=pbias}
C {lab_pin.sym} 440 800 0 1 {name=l104 lab=vdd}
T {12.5 nA} 380 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=MHF l=160u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 860 770 0 1 {name=l106 lab=hs}
C {lab_pin.sym} 820 800 0 0 {name=l107 lab=vcm}
C {lab_pin.sym} 860 800 0 1 {name=l108 lab=vdd}
T {narrow follower, VSG exceeds MHR by 0.3 V} 800 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=MHR l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 1 {name=l109 lab=hm}
C {lab_pin.sym} 1280 770 0 1 {name=l110 lab=hs}
C {lab_pin.sym} 1240 800 0 0 {name=l111 lab=hm}
C {lab_pin.sym} 1280 800 0 1 {name=l112 lab=vdd}
T {wide, weak inversion} 1220 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=MHC l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l113 lab=vh}
C {lab_pin.sym} 1700 770 0 1 {name=l114 lab=hm}
C {lab_pin.sym} 1660 800 0 0 {name=l115 lab=vh}
C {lab_pin.sym} 1700 800 0 1 {name=l116 lab=vdd}
T {replica of the clamps} 1640 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MHB l=160u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l117 lab=vh}
C {lab_pin.sym} 2120 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2080 800 0 0 {name=l119 lab=nbias}
C {lab_pin.sym} 2120 800 0 1 {name=l120 lab=vss}
T {1/16 of nbias, sets the onset current} 2060 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MHCP l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=hdp}
C {lab_pin.sym} 20 970 0 1 {name=l122 lab=senp}
C {lab_pin.sym} -20 1000 0 0 {name=l123 lab=vh}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MHCN l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l125 lab=hdn}
C {lab_pin.sym} 440 970 0 1 {name=l126 lab=senn}
C {lab_pin.sym} 400 1000 0 0 {name=l127 lab=vh}
C {lab_pin.sym} 440 1000 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MHLP1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l129 lab=hdp}
C {lab_pin.sym} 860 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l131 lab=nbias}
C {lab_pin.sym} 860 1000 0 1 {name=l132 lab=vss}
T {two units limit the clamp to 200 nA} 800 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=MHLP2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l133 lab=hdp}
C {lab_pin.sym} 1280 1030 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1240 1000 0 0 {name=l135 lab=nbias}
C {lab_pin.sym} 1280 1000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MHLN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l137 lab=hdn}
C {lab_pin.sym} 1700 1030 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1660 1000 0 0 {name=l139 lab=nbias}
C {lab_pin.sym} 1700 1000 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MHLN2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l141 lab=hdn}
C {lab_pin.sym} 2120 1030 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2080 1000 0 0 {name=l143 lab=nbias}
C {lab_pin.sym} 2120 1000 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MOX l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=x}
C {lab_pin.sym} 20 1170 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l147 lab=en}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {source copies off with en low} -40 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=MOY l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l149 lab=y}
C {lab_pin.sym} 440 1170 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 400 1200 0 0 {name=l151 lab=en}
C {lab_pin.sym} 440 1200 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MOZ l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l153 lab=z}
C {lab_pin.sym} 860 1230 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l155 lab=enb}
C {lab_pin.sym} 860 1200 0 1 {name=l156 lab=vss}
T {sink copies off with en low} 800 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=MOVL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l157 lab=vl}
C {lab_pin.sym} 1280 1230 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1240 1200 0 0 {name=l159 lab=enb}
C {lab_pin.sym} 1280 1200 0 1 {name=l160 lab=vss}
T {low clamps off} 1220 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=MOVH l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 1 {name=l161 lab=vh}
C {lab_pin.sym} 1700 1170 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1660 1200 0 0 {name=l163 lab=en}
C {lab_pin.sym} 1700 1200 0 1 {name=l164 lab=vdd}
T {high clamps off} 1640 1255 0 0 0.2 0.2 {}
T {typed out by xschem/generators/cmfb.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}
