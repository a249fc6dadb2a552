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
C {ipin.sym} -400 360 0 0 {name=p10 lab=en}
C {ipin.sym} -400 400 0 0 {name=p11 lab=enb}
T {ARRAY BASE} -200 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MA l=84u w=4.5u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=ra}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MB l=84u w=4.5u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=rb}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {15 fingers of the 0.3u unit half, the replica geometry, set R at code 0} 160 -110 0 0 0.2 0.2 {}
T {CODE BRANCHES} -200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MA16 l=84u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=ra}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=mid0a}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=MB16 l=84u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l13 lab=mid0b}
C {lab_pin.sym} 940 240 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 980 270 0 1 {name=l15 lab=rb}
C {lab_pin.sym} 980 240 0 1 {name=l16 lab=vss}
T {2 unit fingers per half} 160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 240 0 0 {name=MS0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l17 lab=mid0a}
C {lab_pin.sym} 1740 240 0 0 {name=l18 lab=b0}
C {lab_pin.sym} 1780 270 0 1 {name=l19 lab=mid0b}
C {lab_pin.sym} 1780 240 0 1 {name=l20 lab=vss}
T {under 1% of the branch R at 3.0 V} 1820 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MA17 l=84u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=ra}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=mid1a}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MB17 l=84u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l25 lab=mid1b}
C {lab_pin.sym} 940 400 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 980 430 0 1 {name=l27 lab=rb}
C {lab_pin.sym} 980 400 0 1 {name=l28 lab=vss}
T {4 unit fingers per half} 160 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 1 {name=l29 lab=mid1a}
C {lab_pin.sym} 1740 400 0 0 {name=l30 lab=b1}
C {lab_pin.sym} 1780 430 0 1 {name=l31 lab=mid1b}
C {lab_pin.sym} 1780 400 0 1 {name=l32 lab=vss}
T {under 1% of the branch R at 3.0 V} 1820 430 0 0 0.2 0.2 {}
T {GATE REPLICA} -200 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MR l=84u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=vg}
C {lab_pin.sym} -20 660 0 0 {name=l34 lab=vg}
C {lab_pin.sym} 20 690 0 1 {name=l35 lab=mid}
C {lab_pin.sym} 20 660 0 1 {name=l36 lab=vss}
T {three array halves as fingers, 0.48 V overdrive at 100 nA} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 660 0 0 {name=MPG l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l37 lab=vg}
C {lab_pin.sym} 620 660 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 660 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 660 660 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 660 0 0 {name=MNG l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=mid}
C {lab_pin.sym} 780 660 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 820 690 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l44 lab=vss}
T {unit sources, IG in and out of mid} 640 720 0 0 0.2 0.2 {}
T {B2 CURRENT} -200 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=MN2R l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l45 lab=pmir}
C {lab_pin.sym} -20 920 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 20 950 0 1 {name=l47 lab=sw2}
C {lab_pin.sym} 20 920 0 1 {name=l48 lab=vss}
T {1/4 unit keeps the b2 overhead at 25 nA} -60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 920 0 0 {name=MP2D l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 950 0 1 {name=l49 lab=pmir}
C {lab_pin.sym} 140 920 0 0 {name=l50 lab=pmir}
C {lab_pin.sym} 180 890 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 180 920 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 920 0 0 {name=MP2M1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 950 0 1 {name=l53 lab=vg}
C {lab_pin.sym} 300 920 0 0 {name=l54 lab=pmir}
C {lab_pin.sym} 340 890 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 340 920 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 920 0 0 {name=MP2M2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 950 0 1 {name=l57 lab=vg}
C {lab_pin.sym} 460 920 0 0 {name=l58 lab=pmir}
C {lab_pin.sym} 500 890 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 500 920 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 920 0 0 {name=MP2M3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 950 0 1 {name=l61 lab=vg}
C {lab_pin.sym} 620 920 0 0 {name=l62 lab=pmir}
C {lab_pin.sym} 660 890 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 660 920 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 920 0 0 {name=MP2M4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l65 lab=vg}
C {lab_pin.sym} 780 920 0 0 {name=l66 lab=pmir}
C {lab_pin.sym} 820 890 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 820 920 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 920 0 0 {name=MP2M5 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 950 0 1 {name=l69 lab=vg}
C {lab_pin.sym} 940 920 0 0 {name=l70 lab=pmir}
C {lab_pin.sym} 980 890 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 980 920 0 1 {name=l72 lab=vdd}
T {5 units, extra IG of 1.25 x 100 nA sets the b2 gain} 320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 920 0 0 {name=MN2S1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 890 0 1 {name=l73 lab=mid}
C {lab_pin.sym} 1260 920 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1300 950 0 1 {name=l75 lab=sw2}
C {lab_pin.sym} 1300 920 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 920 0 0 {name=MN2S2 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 890 0 1 {name=l77 lab=mid}
C {lab_pin.sym} 1420 920 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 1460 950 0 1 {name=l79 lab=sw2}
C {lab_pin.sym} 1460 920 0 1 {name=l80 lab=vss}
T {1 + 1/4 unit, returns the extra IG} 1280 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 920 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 890 0 1 {name=l81 lab=sw2}
C {lab_pin.sym} 1580 920 0 0 {name=l82 lab=b2}
C {lab_pin.sym} 1620 950 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 920 0 1 {name=l84 lab=vss}
T {DISABLED STATE} -200 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1160 0 0 {name=MOVG l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l85 lab=vg}
C {lab_pin.sym} -20 1160 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 20 1190 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1160 0 1 {name=l88 lab=vss}
T {array gate at vss with en low} -60 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1160 0 0 {name=MOPM l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1190 0 1 {name=l89 lab=pmir}
C {lab_pin.sym} 300 1160 0 0 {name=l90 lab=en}
C {lab_pin.sym} 340 1130 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 340 1160 0 1 {name=l92 lab=vdd}
T {b2 mirror off with en low} 320 1220 0 0 0.2 0.2 {}
T {typed out by xschem/generators/array.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}
