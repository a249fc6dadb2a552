v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CODE BRANCHES} -40 -70 0 0 0.3 0.3 {}
T {ARRAY BASE} 640 -70 0 0 0.3 0.3 {}
T {GATE REPLICA} 1140 -70 0 0 0.3 0.3 {}
T {B2 CURRENT} 1460 -70 0 0 0.3 0.3 {}
T {2 unit fingers per half} 115 238 0 0 0.2 0.2 {}
T {under 1% of the branch
R at 3.0 V} 115 398 0 0 0.2 0.2 {}
T {4 unit fingers per half} 455 238 0 0 0.2 0.2 {}
T {under 1% of the branch
R at 3.0 V} 455 398 0 0 0.2 0.2 {}
T {15 fingers of the 0.3u unit
half, the replica geometry,
set R at code 0} 795 238 0 0 0.2 0.2 {}
T {unit sources, IG in
and out of mid} 1228 142 0 0 0.2 0.2 {}
T {three array halves as
fingers, 0.48 V overdrive
at 100 nA} 1315 238 0 0 0.2 0.2 {}
T {array gate at vss
with en low} 1068 622 0 0 0.2 0.2 {}
T {5 units, extra IG of 1.25 x
100 nA sets the b2 gain} 1848 142 0 0 0.2 0.2 {}
T {b2 mirror off
with en low} 2508 142 0 0 0.2 0.2 {}
T {1/4 unit keeps the b2
overhead at 25 nA} 2328 462 0 0 0.2 0.2 {}
T {1 + 1/4 unit, returns
the extra IG} 1668 462 0 0 0.2 0.2 {}
T {MIDPOINT HOLDS} -40 830 0 0 0.3 0.3 {}
T {each channel midpoint at vss with en low;
1/1 as the other holds sinks the channel
charge as fast as MOVG pulls the gate} 940 900 0 0 0.2 0.2 {}
N 20 260 70 260 {}
N 20 420 70 420 {}
N 20 580 70 580 {}
N 20 180 20 230 {}
N 20 290 20 390 {}
N 20 450 20 550 {}
N 20 610 20 660 {}
N -40 260 -20 260 {}
N -40 260 -40 330 {}
N -40 580 -20 580 {}
N -40 510 -40 580 {}
N 360 260 410 260 {}
N 360 420 410 420 {}
N 360 580 410 580 {}
N 360 180 360 230 {}
N 360 290 360 390 {}
N 360 450 360 550 {}
N 360 610 360 660 {}
N 300 260 320 260 {}
N 300 260 300 330 {}
N 300 580 320 580 {}
N 300 510 300 580 {}
N 700 260 750 260 {}
N 700 580 750 580 {}
N 700 180 700 230 {}
N 700 290 700 350 {}
N 700 350 700 550 {}
N 700 610 700 660 {}
N 640 260 660 260 {}
N 640 260 640 330 {}
N 640 580 660 580 {}
N 640 510 640 580 {}
N 360 180 700 180 {}
N 360 660 700 660 {}
N 640 330 980 330 {}
N 980 510 1060 510 {}
N 980 200 1160 200 {}
N 980 200 980 330 {}
N 980 330 980 510 {}
N 1220 0 1220 100 {}
N 1220 260 1270 260 {}
N 1160 260 1180 260 {}
N 1160 200 1160 260 {}
N 1160 200 1220 200 {}
N 1220 200 1220 230 {}
N 1220 130 1220 180 {}
N 1220 180 1220 200 {}
N 1220 420 1220 760 {}
N 1220 290 1220 350 {}
N 1220 350 1220 390 {}
N 700 350 1220 350 {}
N 1660 350 1900 350 {}
N 1060 580 1060 760 {}
N 1060 510 1060 550 {}
N 1520 0 1520 100 {}
N 1460 100 1480 100 {}
N 1460 40 1460 100 {}
N 1520 130 1520 180 {}
N 1680 0 1680 100 {}
N 1620 100 1640 100 {}
N 1620 40 1620 100 {}
N 1680 130 1680 180 {}
N 1840 0 1840 100 {}
N 1780 100 1800 100 {}
N 1780 40 1780 100 {}
N 1840 130 1840 180 {}
N 2000 0 2000 100 {}
N 1940 100 1960 100 {}
N 1940 40 1940 100 {}
N 2000 130 2000 180 {}
N 2160 0 2160 100 {}
N 2100 100 2120 100 {}
N 2100 40 2100 100 {}
N 2160 130 2160 180 {}
N 2000 180 2160 180 {}
N 2320 0 2320 100 {}
N 2260 100 2280 100 {}
N 2260 100 2260 150 {}
N 2260 150 2320 150 {}
N 2320 130 2320 150 {}
N 2260 40 2260 100 {}
N 2100 40 2260 40 {}
N 2500 0 2500 100 {}
N 2500 130 2500 150 {}
N 2320 150 2500 150 {}
N 2320 420 2370 420 {}
N 2320 150 2320 390 {}
N 1660 420 1710 420 {}
N 1900 420 1950 420 {}
N 1660 350 1660 390 {}
N 1660 450 1660 500 {}
N 1900 350 1900 390 {}
N 1900 450 1900 500 {}
N 1900 500 2320 500 {}
N 2320 450 2320 500 {}
N 2320 580 2320 760 {}
N 2320 500 2320 550 {}
N 2320 0 2500 0 {}
N 1220 760 2320 760 {}
N -300 180 20 180 {}
N -300 660 20 660 {}
N 20 180 360 180 {}
N 20 660 360 660 {}
N -40 330 300 330 {}
N -40 510 300 510 {}
N 300 330 640 330 {}
N 300 510 640 510 {}
N 640 510 980 510 {}
N -300 0 1220 0 {}
N 1060 760 1220 760 {}
N -300 760 1060 760 {}
N 1220 0 1520 0 {}
N 1220 180 1520 180 {}
N 1520 0 1680 0 {}
N 1460 40 1620 40 {}
N 1520 180 1680 180 {}
N 1680 0 1840 0 {}
N 1620 40 1780 40 {}
N 1680 180 1840 180 {}
N 1840 0 2000 0 {}
N 1780 40 1940 40 {}
N 1840 180 2000 180 {}
N 2000 0 2160 0 {}
N 1940 40 2100 40 {}
N 2160 0 2320 0 {}
N 1220 350 1660 350 {}
N 1660 500 1900 500 {}
N 20 900 20 930 {}
N 20 960 20 1020 {}
N -40 960 -20 960 {}
N 200 900 200 930 {}
N 200 960 200 1020 {}
N 140 960 160 960 {}
N 380 900 380 930 {}
N 380 960 380 1020 {}
N 320 960 340 960 {}
N 560 900 560 930 {}
N 560 960 560 1020 {}
N 500 960 520 960 {}
N 740 900 740 930 {}
N 740 960 740 1020 {}
N 680 960 700 960 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 760 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 180 0 1 {name=p3 lab=ra}
C {iopin.sym} -300 660 0 1 {name=p4 lab=rb}
C {ipin.sym} -300 280 0 0 {name=p5 lab=b0}
C {ipin.sym} -300 320 0 0 {name=p6 lab=b1}
C {ipin.sym} -300 360 0 0 {name=p7 lab=b2}
C {ipin.sym} -300 400 0 0 {name=p8 lab=nbias}
C {ipin.sym} -300 440 0 0 {name=p9 lab=pbias}
C {ipin.sym} -300 480 0 0 {name=p10 lab=en}
C {ipin.sym} -300 520 0 0 {name=p11 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MA16 l=84u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MS0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 420 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=b0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MB16 l=84u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 580 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 370 0 1 {name=l16 lab=mid0a}
C {lab_pin.sym} 20 480 0 1 {name=l17 lab=mid0b}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 260 0 0 {name=MA17 l=84u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 410 260 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 420 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 410 420 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 420 0 0 {name=l20 lab=b1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 580 0 0 {name=MB17 l=84u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 410 580 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 360 370 0 1 {name=l22 lab=mid1a}
C {lab_pin.sym} 360 480 0 1 {name=l23 lab=mid1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 260 0 0 {name=MA l=84u w=4.5u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 750 260 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 580 0 0 {name=MB l=84u w=4.5u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 750 580 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 980 250 0 1 {name=l26 lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MPG l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l27 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MR l=84u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 260 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 420 0 0 {name=MNG l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 420 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 700 350 0 0 {name=l30 lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 580 0 0 {name=MOVG l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 580 0 0 {name=l31 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MP2M1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 100 0 0 {name=MP2M2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 100 0 0 {name=MP2M3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 100 0 0 {name=MP2M4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 100 0 0 {name=MP2M5 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=MP2D l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 100 0 0 {name=MOPM l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 100 0 0 {name=l32 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 420 0 0 {name=MN2R l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 420 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2280 420 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 2320 250 0 1 {name=l35 lab=pmir}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 420 0 0 {name=MN2S1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 420 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1620 420 0 0 {name=l37 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 420 0 0 {name=MN2S2 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1950 420 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1860 420 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 1660 500 0 0 {name=l40 lab=sw2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 580 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 580 0 0 {name=l41 lab=b2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MOMID l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 900 0 1 {name=l42 lab=mid}
C {lab_pin.sym} -40 960 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 20 1020 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 960 0 0 {name=MOM0A l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 900 0 1 {name=l45 lab=mid0a}
C {lab_pin.sym} 140 960 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 200 1020 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 960 0 0 {name=MOM0B l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 1 {name=l48 lab=mid0b}
C {lab_pin.sym} 320 960 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 380 1020 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 960 0 0 {name=MOM1A l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 900 0 1 {name=l51 lab=mid1a}
C {lab_pin.sym} 500 960 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 560 1020 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 960 0 0 {name=MOM1B l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 900 0 1 {name=l54 lab=mid1b}
C {lab_pin.sym} 680 960 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 740 1020 0 1 {name=l56 lab=vss}
