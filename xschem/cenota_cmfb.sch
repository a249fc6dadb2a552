v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIFFERENCE PAIRS} -40 -70 0 0 0.3 0.3 {}
T {OUTPUT MIRRORS} 860 -70 0 0 0.3 0.3 {}
T {small gate area keeps the
x pole near 70 kHz} 28 178 0 0 0.2 0.2 {}
T {source copies off
with en low} 688 142 0 0 0.2 0.2 {}
T {long pair, linear to +-100 mV
of common-mode error} 28 302 0 0 0.2 0.2 {}
T {1/4 of nbias, 25 nA tail} 28 622 0 0 0.2 0.2 {}
T {NMOS needs twice the length
for the same low gm} 928 622 0 0 0.2 0.2 {}
T {sink copies off
with en low} 1148 622 0 0 0.2 0.2 {}
T {x4 copy in four fingers,
strong inversion for low gm} 1368 142 0 0 0.2 0.2 {}
T {x4 copy in four fingers,
strong inversion for low gm} 1368 622 0 0 0.2 0.2 {}
T {LOW CLAMP} -40 830 0 0 0.3 0.3 {}
T {HIGH CLAMP} 1260 830 0 0 0.3 0.3 {}
T {narrow follower, VGS
exceeds MLR by 0.3 V} 28 1362 0 0 0.2 0.2 {}
T {1/16 of pbias, sets
the onset current} 355 978 0 0 0.2 0.2 {}
T {replica of the clamps} 355 1138 0 0 0.2 0.2 {}
T {wide, weak inversion} 355 1298 0 0 0.2 0.2 {}
T {12.5 nA} 268 1522 0 0 0.2 0.2 {}
T {low clamps off} 548 1362 0 0 0.2 0.2 {}
T {two units limit
the clamp to 200 nA} 870 978 0 0 0.2 0.2 {}
T {narrow follower, VSG
exceeds MHR by 0.3 V} 1428 1202 0 0 0.2 0.2 {}
T {12.5 nA} 1755 978 0 0 0.2 0.2 {}
T {wide, weak inversion} 1755 1138 0 0 0.2 0.2 {}
T {replica of the clamps} 1755 1298 0 0 0.2 0.2 {}
T {1/16 of nbias, sets
the onset current} 1755 1458 0 0 0.2 0.2 {}
T {high clamps off} 1948 1362 0 0 0.2 0.2 {}
T {two units limit
the clamp to 200 nA} 2330 1458 0 0 0.2 0.2 {}
T {CLAMP DRAIN HOLDS} 2860 830 0 0 0.3 0.3 {}
T {1/1 switches hold the clamp
drains at vdd with en low, or
pbias lifts them above vdd} 2948 1042 0 0 0.2 0.2 {}
T {1/1 switches hold the clamp
drains at vss with en low, or
nbias pulls them below vss} 2948 1522 0 0 0.2 0.2 {}
N 20 0 20 100 {}
N -40 100 -20 100 {}
N -40 100 -40 150 {}
N -40 150 20 150 {}
N 20 130 20 150 {}
N 20 150 20 170 {}
N 240 0 240 100 {}
N 180 100 200 100 {}
N 180 100 180 150 {}
N 180 150 240 150 {}
N 240 130 240 150 {}
N 240 150 240 200 {}
N 460 0 460 100 {}
N 460 130 460 150 {}
N 240 150 460 150 {}
N 680 0 680 100 {}
N 680 130 680 170 {}
N 20 260 70 260 {}
N 20 170 20 230 {}
N 20 290 20 340 {}
N 240 260 290 260 {}
N 240 200 240 230 {}
N 240 290 240 340 {}
N 460 260 510 260 {}
N 460 200 460 230 {}
N 460 290 460 340 {}
N 680 260 730 260 {}
N 680 170 680 230 {}
N 680 290 680 340 {}
N 20 170 680 170 {}
N 240 200 460 200 {}
N 20 340 240 340 {}
N 460 340 680 340 {}
N 20 580 20 680 {}
N 680 580 680 680 {}
N 20 340 20 550 {}
N 680 340 680 550 {}
N -40 580 -20 580 {}
N -40 580 -40 645 {}
N -40 645 620 645 {}
N 620 580 620 645 {}
N 620 580 640 580 {}
N 920 0 920 100 {}
N 460 200 860 200 {}
N 860 100 860 200 {}
N 860 100 880 100 {}
N 920 580 920 680 {}
N 860 580 880 580 {}
N 860 530 860 580 {}
N 860 530 920 530 {}
N 920 530 920 550 {}
N 920 130 920 500 {}
N 920 500 920 530 {}
N 1140 580 1140 680 {}
N 1140 500 1140 550 {}
N 1360 0 1360 100 {}
N 1360 580 1360 680 {}
N 1360 130 1360 340 {}
N 1360 340 1360 550 {}
N 1360 340 1800 340 {}
N 1300 100 1300 170 {}
N 1300 100 1320 100 {}
N 1300 500 1300 580 {}
N 1300 580 1320 580 {}
N 1580 0 1580 100 {}
N 1580 580 1580 680 {}
N 1580 130 1580 380 {}
N 1580 380 1580 550 {}
N 1580 380 1800 380 {}
N 1520 100 1520 170 {}
N 1520 100 1540 100 {}
N 1520 500 1520 580 {}
N 1520 580 1540 580 {}
N 680 170 1300 170 {}
N 1300 170 1520 170 {}
N 920 500 1140 500 {}
N 1140 500 1300 500 {}
N 1300 500 1520 500 {}
N 1360 0 1580 0 {}
N 1360 680 1580 680 {}
N 20 1320 70 1320 {}
N 20 900 20 1290 {}
N 260 900 260 1000 {}
N 260 1160 310 1160 {}
N 200 1160 220 1160 {}
N 200 1100 200 1160 {}
N 200 1100 260 1100 {}
N 260 1100 260 1130 {}
N 260 1030 260 1100 {}
N 260 1320 310 1320 {}
N 200 1320 220 1320 {}
N 200 1260 200 1320 {}
N 200 1260 260 1260 {}
N 260 1260 260 1290 {}
N 260 1190 260 1260 {}
N 260 1480 260 1580 {}
N 260 1350 260 1400 {}
N 260 1400 260 1450 {}
N 20 1350 20 1400 {}
N 20 1400 260 1400 {}
N 540 1320 540 1580 {}
N 540 1100 540 1290 {}
N 710 1000 740 1000 {}
N 740 1000 770 1000 {}
N 740 950 740 1000 {}
N 670 900 670 1000 {}
N 810 900 810 1000 {}
N 730 1160 780 1160 {}
N 670 1030 670 1070 {}
N 670 1070 730 1070 {}
N 730 1070 810 1070 {}
N 810 1030 810 1070 {}
N 730 1070 730 1130 {}
N 730 1190 730 1230 {}
N 670 1100 670 1160 {}
N 670 1160 690 1160 {}
N 1130 1000 1160 1000 {}
N 1160 1000 1190 1000 {}
N 1160 950 1160 1000 {}
N 1090 900 1090 1000 {}
N 1230 900 1230 1000 {}
N 1150 1160 1200 1160 {}
N 1090 1030 1090 1070 {}
N 1090 1070 1150 1070 {}
N 1150 1070 1230 1070 {}
N 1230 1030 1230 1070 {}
N 1150 1070 1150 1130 {}
N 1150 1190 1150 1230 {}
N 1090 1100 1090 1160 {}
N 1090 1160 1110 1160 {}
N 260 1100 540 1100 {}
N 540 1100 670 1100 {}
N 670 1100 1090 1100 {}
N 1420 1160 1470 1160 {}
N 1420 1190 1420 1580 {}
N 1660 900 1660 1000 {}
N 1660 1160 1710 1160 {}
N 1660 1030 1660 1070 {}
N 1660 1070 1660 1130 {}
N 1420 1070 1420 1130 {}
N 1420 1070 1660 1070 {}
N 1600 1160 1620 1160 {}
N 1600 1160 1600 1210 {}
N 1600 1210 1660 1210 {}
N 1660 1190 1660 1210 {}
N 1660 1320 1710 1320 {}
N 1660 1210 1660 1290 {}
N 1600 1320 1620 1320 {}
N 1600 1320 1600 1400 {}
N 1600 1400 1660 1400 {}
N 1660 1350 1660 1400 {}
N 1660 1480 1660 1580 {}
N 1660 1400 1660 1450 {}
N 1940 900 1940 1320 {}
N 1940 1350 1940 1400 {}
N 2190 1320 2240 1320 {}
N 2170 1480 2200 1480 {}
N 2200 1480 2230 1480 {}
N 2200 1480 2200 1530 {}
N 2130 1480 2130 1580 {}
N 2270 1480 2270 1580 {}
N 2130 1430 2130 1450 {}
N 2130 1430 2190 1430 {}
N 2190 1430 2270 1430 {}
N 2270 1430 2270 1450 {}
N 2190 1350 2190 1430 {}
N 2190 1250 2190 1290 {}
N 2130 1320 2130 1400 {}
N 2130 1320 2150 1320 {}
N 2610 1320 2660 1320 {}
N 2590 1480 2620 1480 {}
N 2620 1480 2650 1480 {}
N 2620 1480 2620 1530 {}
N 2550 1480 2550 1580 {}
N 2690 1480 2690 1580 {}
N 2550 1430 2550 1450 {}
N 2550 1430 2610 1430 {}
N 2610 1430 2690 1430 {}
N 2690 1430 2690 1450 {}
N 2610 1350 2610 1430 {}
N 2610 1250 2610 1290 {}
N 2550 1320 2550 1400 {}
N 2550 1320 2570 1320 {}
N 1660 1400 1940 1400 {}
N 1940 1400 2130 1400 {}
N 2130 1400 2550 1400 {}
N 1660 900 1940 900 {}
N 2550 1580 2690 1580 {}
N -300 0 20 0 {}
N 20 0 240 0 {}
N 240 0 460 0 {}
N 460 0 680 0 {}
N -300 680 20 680 {}
N 20 680 680 680 {}
N 680 0 920 0 {}
N 680 680 920 680 {}
N 920 680 1140 680 {}
N 920 0 1360 0 {}
N 1140 680 1360 680 {}
N -300 900 20 900 {}
N 20 900 260 900 {}
N -300 1580 260 1580 {}
N 260 1580 540 1580 {}
N 260 900 670 900 {}
N 670 900 810 900 {}
N 810 900 1090 900 {}
N 1090 900 1230 900 {}
N 540 1580 1420 1580 {}
N 1230 900 1660 900 {}
N 1420 1580 1660 1580 {}
N 1660 1580 2130 1580 {}
N 2130 1580 2270 1580 {}
N 2270 1580 2550 1580 {}
N 2920 970 2920 1000 {}
N 3320 970 3320 1000 {}
N 2920 1480 2920 1510 {}
N 3320 1480 3320 1510 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 680 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 260 0 0 {name=p3 lab=senp}
C {ipin.sym} -300 300 0 0 {name=p4 lab=senn}
C {ipin.sym} -300 340 0 0 {name=p5 lab=vcm}
C {opin.sym} 1800 340 0 0 {name=p6 lab=cp}
C {opin.sym} 1800 380 0 0 {name=p7 lab=cn}
C {ipin.sym} -300 420 0 0 {name=p8 lab=nbias}
C {ipin.sym} -300 460 0 0 {name=p9 lab=pbias}
C {ipin.sym} -300 500 0 0 {name=p10 lab=en}
C {ipin.sym} -300 540 0 0 {name=p11 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPX l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 100 0 0 {name=MPY l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MOY l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 0 {name=l12 lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 100 0 0 {name=MOX l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 0 {name=l13 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MA1 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 260 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=senp}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 260 0 0 {name=MA2 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 290 260 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 200 260 0 0 {name=l17 lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 260 0 0 {name=MB2 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 510 260 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l19 lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 260 0 0 {name=MB1 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 260 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 640 260 0 0 {name=l21 lab=senn}
C {lab_pin.sym} 20 170 0 0 {name=l22 lab=x}
C {lab_pin.sym} 460 200 0 1 {name=l23 lab=y}
C {lab_pin.sym} 240 340 0 1 {name=l24 lab=ta}
C {lab_pin.sym} 680 340 0 1 {name=l25 lab=tb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MTA l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 580 0 0 {name=MTB l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 645 0 0 {name=l26 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MPYZ l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 580 0 0 {name=MNZ l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l27 lab=z}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 580 0 0 {name=MOZ l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 580 0 0 {name=l28 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 100 0 0 {name=MPXP l=20u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 580 0 0 {name=MNZP l=40u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 100 0 0 {name=MPXN l=20u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 580 0 0 {name=MNZN l=40u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MLF l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 1320 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l30 lab=vcm}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=MLB l=160u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1000 0 0 {name=l31 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1160 0 0 {name=MLC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 310 1160 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1320 0 0 {name=MLR l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 310 1320 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 260 1230 0 1 {name=l34 lab=lm}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1480 0 0 {name=MLS l=80u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1480 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 20 1400 0 0 {name=l36 lab=ls}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=MOVL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1320 0 0 {name=l37 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 690 1000 0 1 {name=MLLP1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 1000 0 0 {name=MLLP2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 1 {name=l38 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 1160 0 0 {name=MLCP l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1160 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 810 1070 0 1 {name=l40 lab=ldp}
C {lab_pin.sym} 730 1230 0 1 {name=l41 lab=senp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 1000 0 1 {name=MLLN1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 1000 0 0 {name=MLLN2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 950 0 1 {name=l42 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 1160 0 0 {name=MLCN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1160 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1230 1070 0 1 {name=l44 lab=ldn}
C {lab_pin.sym} 1150 1230 0 1 {name=l45 lab=senn}
C {lab_pin.sym} 540 1100 0 1 {name=l46 lab=vl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1160 0 0 {name=MHF l=160u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1160 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1380 1160 0 0 {name=l48 lab=vcm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1000 0 0 {name=MHS l=80u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1000 0 0 {name=l49 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1160 0 0 {name=MHR l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1710 1160 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1420 1070 0 0 {name=l51 lab=hs}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1320 0 0 {name=MHC l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1710 1320 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1660 1240 0 1 {name=l53 lab=hm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1480 0 0 {name=MHB l=160u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1480 0 0 {name=l54 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1320 0 0 {name=MOVH l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1320 0 0 {name=l55 lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 2170 1320 0 0 {name=MHCP l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1320 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1480 0 1 {name=MHLP1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 1480 0 0 {name=MHLP2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 1530 0 1 {name=l57 lab=nbias}
C {lab_pin.sym} 2270 1430 0 1 {name=l58 lab=hdp}
C {lab_pin.sym} 2190 1250 0 1 {name=l59 lab=senp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2590 1320 0 0 {name=MHCN l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1320 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2570 1480 0 1 {name=MHLN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2670 1480 0 0 {name=MHLN2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1530 0 1 {name=l61 lab=nbias}
C {lab_pin.sym} 2690 1430 0 1 {name=l62 lab=hdn}
C {lab_pin.sym} 2610 1250 0 1 {name=l63 lab=senn}
C {lab_pin.sym} 1940 1400 0 1 {name=l64 lab=vh}
C {lab_pin.sym} -300 900 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -300 1580 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1000 0 0 {name=MOLDP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1000 0 0 {name=l100 lab=en}
C {lab_pin.sym} 2920 970 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2920 1030 0 1 {name=l102 lab=ldp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1000 0 0 {name=MOLDN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 1000 0 0 {name=l103 lab=en}
C {lab_pin.sym} 3320 970 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 3320 1030 0 1 {name=l105 lab=ldn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1480 0 0 {name=MOHDP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1480 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 2920 1510 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2920 1450 0 1 {name=l108 lab=hdp}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1480 0 0 {name=MOHDN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 1480 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 3320 1510 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3320 1450 0 1 {name=l111 lab=hdn}
