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
C {ipin.sym} -400 320 0 0 {name=p9 lab=en}
C {ipin.sym} -400 360 0 0 {name=p10 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=vss}
T {follower, large area for flicker} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MT1 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=gp}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=vdd}
T {Ib + floating pair, 3 x 50 nA} 580 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MT2 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 1060 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1060 0 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MT3 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l23 lab=gp}
C {lab_pin.sym} 1580 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 1580 0 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MK1 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=out}
C {lab_pin.sym} 20 190 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 20 160 0 1 {name=l30 lab=vss}
T {Ib sink, 2 x 50 nA, same stacks as MB} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=MK2 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l31 lab=out}
C {lab_pin.sym} 540 190 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 500 160 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 540 160 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MB l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l35 lab=gn}
C {lab_pin.sym} 1060 190 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 1060 160 0 1 {name=l38 lab=vss}
T {floating pair return, 50 nA} 1100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 160 0 0 {name=M5 l=10u w=400u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1580 130 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1540 160 0 0 {name=l41 lab=gp}
C {lab_pin.sym} 1580 160 0 1 {name=l42 lab=vdd}
T {100 fingers of the 4/10 output copy} 1620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M6 l=10u w=400u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l43 lab=out}
C {lab_pin.sym} 20 350 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l45 lab=gn}
C {lab_pin.sym} 20 320 0 1 {name=l46 lab=vss}
T {100 fingers of the 4/10 output copy} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 320 0 0 {name=MFP l=10u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l47 lab=lim}
C {lab_pin.sym} 540 290 0 1 {name=l48 lab=gp}
C {lab_pin.sym} 500 320 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 540 320 0 1 {name=l50 lab=vdd}
T {25 nA, about twice MDP} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MFN l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l51 lab=gp}
C {lab_pin.sym} 1060 350 0 1 {name=l52 lab=gn}
C {lab_pin.sym} 1020 320 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 1060 320 0 1 {name=l54 lab=vss}
T {25 nA, about twice MDN} 1100 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 320 0 0 {name=ML l=10u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l55 lab=lim}
C {lab_pin.sym} 1580 350 0 1 {name=l56 lab=gn}
C {lab_pin.sym} 1540 320 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 1580 320 0 1 {name=l58 lab=vss}
T {8 x MFN, caps MFP at 8 x MFN so M6 stays under 4 Isb} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MSN l=80u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} 20 450 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} 20 480 0 1 {name=l62 lab=vdd}
T {12.5 nA} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=MDN l=10u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l63 lab=vbn}
C {lab_pin.sym} 540 510 0 1 {name=l64 lab=dn}
C {lab_pin.sym} 500 480 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 540 480 0 1 {name=l66 lab=vss}
T {MFN at half current, widened to trim Isb to 300 nA} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=MD6 l=10u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l67 lab=dn}
C {lab_pin.sym} 1060 510 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l69 lab=dn}
C {lab_pin.sym} 1060 480 0 1 {name=l70 lab=vss}
T {4 of the 100 M6 fingers} 1100 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 480 0 0 {name=MD5 l=10u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 1 {name=l71 lab=dp}
C {lab_pin.sym} 1580 450 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1540 480 0 0 {name=l73 lab=dp}
C {lab_pin.sym} 1580 480 0 1 {name=l74 lab=vdd}
T {4 of the 100 M5 fingers} 1620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MDP l=10u w=1.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 20 610 0 1 {name=l76 lab=dp}
C {lab_pin.sym} -20 640 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 20 640 0 1 {name=l78 lab=vdd}
T {MFP at half current, widened to trim Isb to 300 nA} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 640 0 0 {name=MSP l=80u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l79 lab=vbp}
C {lab_pin.sym} 540 670 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 500 640 0 0 {name=l81 lab=nbias}
C {lab_pin.sym} 540 640 0 1 {name=l82 lab=vss}
T {12.5 nA} 580 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=MOGP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l83 lab=gp}
C {lab_pin.sym} 1060 610 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=l85 lab=en}
C {lab_pin.sym} 1060 640 0 1 {name=l86 lab=vdd}
T {M5 and its copies off with en low} 1100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=MOGN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l87 lab=gn}
C {lab_pin.sym} 1580 670 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1540 640 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 1580 640 0 1 {name=l90 lab=vss}
T {M6 and its copies off with en low} 1620 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MOBN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l92 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l93 lab=enb}
C {lab_pin.sym} 20 800 0 1 {name=l94 lab=vss}
T {floating pair off, vbn would decay only by leakage} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MOBP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l95 lab=vbp}
C {lab_pin.sym} 540 770 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l97 lab=en}
C {lab_pin.sym} 540 800 0 1 {name=l98 lab=vdd}
T {typed out by xschem/generators/buffer.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}
