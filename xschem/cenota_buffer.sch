v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLASS-AB BIAS} -60 -70 0 0 0.3 0.3 {}
T {INPUT FOLLOWER} 800 -70 0 0 0.3 0.3 {}
T {FLOATING PAIR} 1400 -70 0 0 0.3 0.3 {}
T {OUTPUT} 2240 -70 0 0 0.3 0.3 {}
T {4 of the 100
M5 fingers} 100 78 0 0 0.2 0.2 {}
T {MFP at half current,
widened to trim
Isb to 300 nA} 28 338 0 0 0.2 0.2 {}
T {11.7 nA, sets Isb
near 250 nA} 28 622 0 0 0.2 0.2 {}
T {11.7 nA, sets Isb
near 250 nA} 468 142 0 0 0.2 0.2 {}
T {MFN at half current, widened
to trim Isb to 300 nA} 468 462 0 0 0.2 0.2 {}
T {4 of the 100 M6 fingers} 468 622 0 0 0.2 0.2 {}
T {floating pair off,
vbn would decay
only by leakage} 688 622 0 0 0.2 0.2 {}
T {Ib + floating pair,
3 x 50 nA} 928 142 0 0 0.2 0.2 {}
T {follower, large
area for flicker} 1088 302 0 0 0.2 0.2 {}
T {Ib sink, 2 x 50 nA,
same stacks as MB} 1008 622 0 0 0.2 0.2 {}
T {M5 and its copies
off with en low} 1488 142 0 0 0.2 0.2 {}
T {25 nA, about
twice MDP} 1688 302 0 0 0.2 0.2 {}
T {7.5 x MFN, caps MFP
at 7.5 x MFN so M6
stays under 4 Isb} 1688 462 0 0 0.2 0.2 {}
T {25 nA, about
twice MDN} 1928 382 0 0 0.2 0.2 {}
T {floating pair
return, 50 nA,
twice MBD} 1808 622 0 0 0.2 0.2 {}
T {M6 and its copies
off with en low} 2048 622 0 0 0.2 0.2 {}
T {100 fingers of the
4/10 output copy} 2348 142 0 0 0.2 0.2 {}
T {100 fingers of the
4/10 output copy} 2348 622 0 0 0.2 0.2 {}
T {LOW-OVERDRIVE SINK BIAS} 1500 770 0 0 0.3 0.3 {}
T {25 nA, the 2/40
copy of MT1 to MT3} 1588 982 0 0 0.2 0.2 {}
T {half of MB, at 62 nA per
square, near weak inversion,
so MB's VDSAT is low} 1588 1142 0 0 0.2 0.2 {}
T {nbl held at vss
with en low} 1828 1142 0 0 0.2 0.2 {}
N 20 0 20 100 {}
N -40 100 -20 100 {}
N -40 100 -40 150 {}
N -40 150 20 150 {}
N 20 130 20 150 {}
N 20 420 70 420 {}
N 20 150 20 390 {}
N -40 420 -20 420 {}
N -40 420 -40 470 {}
N -40 470 20 470 {}
N 20 450 20 470 {}
N 20 580 20 680 {}
N 20 470 20 550 {}
N 300 350 300 420 {}
N 300 450 300 470 {}
N 20 470 300 470 {}
N 460 0 460 100 {}
N 460 420 510 420 {}
N 460 130 460 370 {}
N 400 420 420 420 {}
N 400 370 400 420 {}
N 400 370 460 370 {}
N 460 370 460 390 {}
N 460 580 460 680 {}
N 400 580 420 580 {}
N 400 530 400 580 {}
N 400 530 460 530 {}
N 460 530 460 550 {}
N 460 450 460 530 {}
N 680 580 680 680 {}
N 680 370 680 550 {}
N 460 370 680 370 {}
N 920 0 920 100 {}
N 860 100 880 100 {}
N 860 35 860 100 {}
N 920 130 920 180 {}
N 1080 0 1080 100 {}
N 1020 100 1040 100 {}
N 1020 35 1020 100 {}
N 1080 130 1080 180 {}
N 1240 0 1240 100 {}
N 1180 100 1200 100 {}
N 1180 35 1180 100 {}
N 1240 130 1240 180 {}
N 1020 35 1180 35 {}
N 1080 260 1130 260 {}
N -260 260 1040 260 {}
N 1080 180 1080 230 {}
N 1080 290 1080 500 {}
N 1000 580 1000 680 {}
N 940 580 960 580 {}
N 940 580 940 660 {}
N 1000 500 1000 550 {}
N 1200 580 1200 680 {}
N 1140 580 1160 580 {}
N 1140 580 1140 660 {}
N 1200 500 1200 550 {}
N 1080 500 1200 500 {}
N 940 660 1140 660 {}
N 1480 0 1480 100 {}
N 1480 130 1480 180 {}
N 1920 180 2240 180 {}
N 1680 260 1730 260 {}
N 1680 180 1680 230 {}
N 1680 420 1730 420 {}
N 1680 290 1680 390 {}
N 1680 450 1680 500 {}
N 1920 340 1970 340 {}
N 1920 180 1920 310 {}
N 1920 370 1920 500 {}
N 2040 500 2240 500 {}
N 1800 580 1800 680 {}
N 1800 500 1800 550 {}
N 2040 580 2040 680 {}
N 2040 500 2040 550 {}
N 2340 0 2340 100 {}
N 2340 580 2340 680 {}
N 2240 100 2240 180 {}
N 2240 100 2300 100 {}
N 2240 500 2240 580 {}
N 2240 580 2300 580 {}
N 2240 180 2520 180 {}
N 2240 500 2520 500 {}
N 2340 130 2340 340 {}
N 2340 340 2340 550 {}
N 2340 340 2520 340 {}
N 1480 0 2340 0 {}
N 2040 680 2340 680 {}
N -260 0 20 0 {}
N -260 680 20 680 {}
N 20 0 460 0 {}
N 20 680 460 680 {}
N 460 680 680 680 {}
N 460 0 920 0 {}
N 920 0 1080 0 {}
N 860 35 1020 35 {}
N 920 180 1080 180 {}
N 1080 0 1240 0 {}
N 1080 180 1240 180 {}
N 1000 500 1080 500 {}
N 680 680 1000 680 {}
N 1000 680 1200 680 {}
N 1240 0 1480 0 {}
N 1240 180 1480 180 {}
N 1480 180 1680 180 {}
N 1680 180 1920 180 {}
N 1800 500 1920 500 {}
N 1200 680 1800 680 {}
N 1680 500 1800 500 {}
N 1800 680 2040 680 {}
N 1920 500 2040 500 {}
N 1500 840 1580 840 {}
N 1580 840 1580 940 {}
N 1580 970 1580 1020 {}
N 1580 1020 1580 1070 {}
N 1520 1100 1540 1100 {}
N 1520 1020 1520 1100 {}
N 1520 1020 1580 1020 {}
N 1580 1020 1820 1020 {}
N 1820 1020 1820 1070 {}
N 1820 1020 1880 1020 {}
N 1580 1100 1580 1200 {}
N 1820 1100 1820 1200 {}
N 1500 1200 1580 1200 {}
N 1580 1200 1820 1200 {}
C {iopin.sym} -260 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 680 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 260 0 0 {name=p3 lab=in}
C {opin.sym} 2520 340 0 0 {name=p4 lab=out}
C {opin.sym} 2520 180 0 0 {name=p5 lab=gp}
C {opin.sym} 2520 500 0 0 {name=p6 lab=gn}
C {ipin.sym} -260 400 0 0 {name=p7 lab=nbias}
C {ipin.sym} -260 440 0 0 {name=p8 lab=pbias}
C {ipin.sym} -260 480 0 0 {name=p9 lab=en}
C {ipin.sym} -260 520 0 0 {name=p10 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MD5 l=10u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MDP l=10u w=1.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 70 420 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=dp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MSP l=80u w=0.94u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l13 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 420 0 0 {name=MOBP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 420 0 0 {name=l14 lab=en}
C {lab_pin.sym} 300 350 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 300 470 0 1 {name=l16 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MSN l=80u w=1.88u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 0 {name=l17 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 420 0 0 {name=MDN l=10u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 510 420 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 580 0 0 {name=MD6 l=10u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 510 0 1 {name=l19 lab=dn}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 580 0 0 {name=MOBN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 580 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 680 370 0 1 {name=l21 lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MT1 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 100 0 0 {name=MT2 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 100 0 0 {name=MT3 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 35 0 0 {name=l22 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 260 0 0 {name=M1 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 260 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 580 0 0 {name=MK1 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 580 0 0 {name=MK2 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 500 0 1 {name=l24 lab=out}
C {lab_pin.sym} 940 660 0 0 {name=l25 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 100 0 0 {name=MOGP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 100 0 0 {name=l26 lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 260 0 0 {name=MFP l=10u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1640 260 0 0 {name=l28 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 420 0 0 {name=ML l=10u w=15u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 420 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1640 420 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1680 365 0 1 {name=l31 lab=lim}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 340 0 0 {name=MFN l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 340 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1880 340 0 0 {name=l33 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 580 0 0 {name=MB l=10u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 580 0 0 {name=l34 lab=nbl}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 580 0 0 {name=MOGN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 580 0 0 {name=l35 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 100 0 0 {name=M5 l=10u w=400u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 580 0 0 {name=M6 l=10u w=400u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 940 0 0 {name=MBR l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 940 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1500 840 0 0 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1100 0 0 {name=MBD l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=MOBL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1880 1020 0 1 {name=l39 lab=nbl}
C {lab_pin.sym} 1500 1200 0 0 {name=l40 lab=vss}
