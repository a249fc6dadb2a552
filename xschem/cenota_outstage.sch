v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE BIAS} -60 -70 0 0 0.3 0.3 {}
T {OUTPUT COPIES} 840 -70 0 0 0.3 0.3 {}
T {two diodes set
the copy drain} 115 78 0 0 0.2 0.2 {}
T {13 nA} 28 622 0 0 0.2 0.2 {}
T {13 nA} 468 142 0 0 0.2 0.2 {}
T {two diodes put the copy
drain near the M6 drain} 468 462 0 0 0.2 0.2 {}
T {cascodes off
with en low} 688 622 0 0 0.2 0.2 {}
T {one M5 finger, k = 1/100,
40 um2 for flicker} 928 142 0 0 0.2 0.2 {}
T {cascode, long L for rout} 928 302 0 0 0.2 0.2 {}
T {cascode, long L for rout} 928 462 0 0 0.2 0.2 {}
T {one M6 finger, k = 1/100,
40 um2 for flicker} 928 622 0 0 0.2 0.2 {}
N 20 0 20 100 {}
N -40 100 -20 100 {}
N -40 100 -40 150 {}
N -40 150 20 150 {}
N 20 130 20 150 {}
N 20 260 70 260 {}
N 20 150 20 230 {}
N -40 260 -20 260 {}
N -40 260 -40 310 {}
N -40 310 20 310 {}
N 20 290 20 310 {}
N 20 580 20 680 {}
N 20 310 20 550 {}
N 240 0 240 100 {}
N 240 130 240 200 {}
N 240 200 240 310 {}
N 20 310 240 310 {}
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
N 680 500 680 550 {}
N 680 370 680 500 {}
N 460 370 680 370 {}
N 920 0 920 100 {}
N 920 260 970 260 {}
N 920 420 970 420 {}
N 920 580 920 680 {}
N 920 130 920 230 {}
N 920 290 920 340 {}
N 920 340 920 390 {}
N 920 340 1560 340 {}
N 920 450 920 550 {}
N 860 260 880 260 {}
N 860 200 860 260 {}
N 860 420 880 420 {}
N 860 420 860 500 {}
N 1320 0 1320 100 {}
N 1320 260 1370 260 {}
N 1320 420 1370 420 {}
N 1320 580 1320 680 {}
N 1320 130 1320 230 {}
N 1320 290 1320 380 {}
N 1320 380 1320 390 {}
N 1320 380 1560 380 {}
N 1320 450 1320 550 {}
N 1260 260 1280 260 {}
N 1260 200 1260 260 {}
N 1260 420 1280 420 {}
N 1260 420 1260 500 {}
N 240 200 860 200 {}
N 860 200 1260 200 {}
N 680 500 860 500 {}
N 860 500 1260 500 {}
N 920 0 1320 0 {}
N 920 680 1320 680 {}
N -260 0 20 0 {}
N -260 680 20 680 {}
N 20 0 240 0 {}
N 240 0 460 0 {}
N 20 680 460 680 {}
N 460 680 680 680 {}
N 460 0 920 0 {}
N 680 680 920 680 {}
C {iopin.sym} -260 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 680 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 160 0 0 {name=p3 lab=gpp}
C {ipin.sym} -260 200 0 0 {name=p4 lab=gnp}
C {ipin.sym} -260 240 0 0 {name=p5 lab=gpn}
C {ipin.sym} -260 280 0 0 {name=p6 lab=gnn}
C {opin.sym} 1560 340 0 0 {name=p7 lab=outp}
C {opin.sym} 1560 380 0 0 {name=p8 lab=outn}
C {ipin.sym} -260 360 0 0 {name=p9 lab=nbias}
C {ipin.sym} -260 400 0 0 {name=p10 lab=pbias}
C {ipin.sym} -260 440 0 0 {name=p11 lab=en}
C {ipin.sym} -260 480 0 0 {name=p12 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MDP1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MDP2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 70 260 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l14 lab=dp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MBP l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l15 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 100 0 0 {name=MOCP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 100 0 0 {name=l16 lab=en}
C {lab_pin.sym} 240 310 0 1 {name=l17 lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MBN l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 0 {name=l18 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 420 0 0 {name=MDN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 510 420 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 580 0 0 {name=MDN2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 510 0 1 {name=l20 lab=dn}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 580 0 0 {name=MOCN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 580 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 680 370 0 1 {name=l22 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MCPP l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l23 lab=gpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MKPP l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 420 0 0 {name=MKNP l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 420 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 580 0 0 {name=MCNP l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 580 0 0 {name=l26 lab=gnp}
C {lab_pin.sym} 920 215 0 1 {name=l27 lab=spp}
C {lab_pin.sym} 920 530 0 1 {name=l28 lab=snp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MCPN l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l29 lab=gpn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 260 0 0 {name=MKPN l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 260 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 420 0 0 {name=MKNN l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 420 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 580 0 0 {name=MCNN l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 580 0 0 {name=l32 lab=gnn}
C {lab_pin.sym} 1320 215 0 1 {name=l33 lab=spn}
C {lab_pin.sym} 1320 530 0 1 {name=l34 lab=snn}
