v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -60 790 0 0 0.3 0.3 {}
T {REFERENCE} 220 -70 0 0 0.3 0.3 {}
T {PMOS BIAS} 680 -70 0 0 0.3 0.3 {}
T {OUTPUTS} 1560 -70 0 0 0.3 0.3 {}
T {holds ref at vss
with en low} 288 622 0 0 0.2 0.2 {}
T {ten units of the OTA
nbias device} 608 622 0 0 0.2 0.2 {}
T {quarter density,
same VSG as MPR} 1015 78 0 0 0.2 0.2 {}
T {same density and
body bias as the
cascodes} 928 178 0 0 0.2 0.2 {}
T {25 nA for the
cascode bias} 928 622 0 0 0.2 0.2 {}
T {OTA pbias unit} 1228 142 0 0 0.2 0.2 {}
T {short cascodes keep
pc light for start-up} 1228 302 0 0 0.2 0.2 {}
T {one unit, 100 nA} 1228 622 0 0 0.2 0.2 {}
T {runs past all
twelve outputs} 1560 346 0 0 0.2 0.2 {}
T {copy of MPR} 1835 78 0 0 0.2 0.2 {}
T {cascode, holds
2% over supply} 1748 302 0 0 0.2 0.2 {}
T {W/L 0.05, short channels keep the
gate charge small on an en edge} -200 1280 0 0 0.2 0.2 {}
T {W/L 0.15, three times the NMOS,
so both thresholds sit near vdd/2} -200 880 0 0 0.2 0.2 {}
T {weak feedback gives
0.4 V of hysteresis} 160 1010 0 0 0.2 0.2 {}
T {1u channels switch the holds of
twelve OTAs in tens of ns} 300 1240 0 0 0.2 0.2 {}
T {opens the reference with en low,\n2 mV at 1 uA} 140 380 0 0 0.2 0.2 {}
T {hold pr and po at vdd so that the\ncascodes cannot lift them on en falling;\nsmallest device, little charge on en rising} 2200 330 0 0 0.2 0.2 {}
T {1 Mohm and 0.5 pF: a 10 ns en\nreaches the trigger in about 1 us} -980 1160 0 0 0.2 0.2 {}
T {three diodes pull an open en low,\n1.7 nA (ss) to 17 nA (ff) at vdd} -620 1260 0 0 0.2 0.2 {}
T {about 110 fF keeps stackn from a step\nthat stops the transient as en rises} 800 1110 0 0 0.2 0.2 {}
T {18 fF holds stackp within 50 mV of vss\nwhen en falls slowly, 130 mV without} 440 870 0 0 0.2 0.2 {}
T {100 fF slows the snap of the trigger,\nwhich stopped transients at the edge} 740 950 0 0 0.2 0.2 {}
T {10 nA pull-downs, a tenth of\none output, off with en low} -880 1620 0 0 0.2 0.2 {}
T {W/L 0.05 and 0.025 put the threshold\nnear vdd/2; with MDN they hold the\ncrossing current to 1.2 uA (ss) to 2.7 uA (ff)} -560 1640 0 0 0.2 0.2 {}
T {source on en_late, so b falls after enb;\nMDN limits the crossing current,\nMDP and MDS are small for little charge} -160 1640 0 0 0.2 0.2 {}
T {100 fF slows b on an en edge, so\ncodeb stays within 85 mV of vss} 380 1630 0 0 0.2 0.2 {}
T {en one inverter after enb; the weak\nNMOS lets b fall after the OTA holds,\nor sw2 goes 0.32 V below vss at ff} 640 1640 0 0 0.2 0.2 {}
T {CODE PINS} -860 1380 0 0 0.3 0.3 {}
T {EN INPUT} -980 900 0 0 0.3 0.3 {}
T {HOLDS} 2150 -70 0 0 0.3 0.3 {}
N 280 580 280 680 {}
N 420 550 420 680 {}
N 600 580 600 680 {}
N 540 580 560 580 {}
N 540 530 540 580 {}
N 540 530 600 530 {}
N 600 530 600 550 {}
N 600 470 600 530 {}
N -300 470 280 470 {}
N 280 470 420 470 {}
N 420 470 600 470 {}
N 600 470 840 470 {}
N 840 470 1140 470 {}
N 280 470 280 550 {}
N 420 470 420 490 {}
N 740 0 740 100 {}
N 920 0 920 100 {}
N 860 100 880 100 {}
N 860 100 860 150 {}
N 860 150 920 150 {}
N 920 130 920 150 {}
N 920 260 970 260 {}
N 920 150 920 230 {}
N 860 260 880 260 {}
N 860 260 860 310 {}
N 860 310 920 310 {}
N 920 290 920 310 {}
N 920 580 920 680 {}
N 920 310 920 550 {}
N 840 470 840 580 {}
N 840 580 880 580 {}
N 740 130 740 310 {}
N 740 310 860 310 {}
N 1020 210 1020 230 {}
N 920 310 1020 310 {}
N 1020 310 1140 310 {}
N 1020 290 1020 310 {}
N 1220 0 1220 100 {}
N 1220 260 1270 260 {}
N 1220 130 1220 230 {}
N 1220 580 1220 680 {}
N 1220 290 1220 340 {}
N 1220 340 1220 550 {}
N 1140 470 1140 580 {}
N 1140 580 1180 580 {}
N 1160 100 1180 100 {}
N 1160 100 1160 340 {}
N 1160 340 1220 340 {}
N 1160 40 1160 100 {}
N 1140 260 1140 310 {}
N 1140 310 1140 380 {}
N 1140 260 1180 260 {}
N 1420 0 1420 100 {}
N 1420 130 1420 340 {}
N 1220 340 1420 340 {}
N 1520 250 1520 270 {}
N 1520 330 1520 340 {}
N 1420 340 1520 340 {}
N 1740 0 1740 100 {}
N 1740 260 1790 260 {}
N 1740 130 1740 230 {bus=true}
N 1740 290 1740 340 {bus=true}
N 1740 340 1980 340 {bus=true}
N 1160 40 1680 40 {}
N 1680 40 1680 100 {}
N 1680 100 1700 100 {}
N 1140 380 1680 380 {}
N 1680 260 1680 380 {}
N 1680 260 1700 260 {}
N 1420 0 1740 0 {}
N 920 680 1220 680 {}
N -300 0 20 0 {}
N -300 680 280 680 {}
N 280 680 420 680 {}
N 420 680 600 680 {}
N 20 0 740 0 {}
N 740 0 920 0 {}
N 600 680 920 680 {}
N 920 0 1220 0 {}
N 1220 0 1420 0 {}
N -300 1070 -40 1070 {}
N -40 900 -20 900 {}
N -40 1000 -20 1000 {}
N -40 1140 -20 1140 {}
N -40 1240 -20 1240 {}
N -40 900 -40 1000 {}
N -40 1000 -40 1070 {}
N -40 1070 -40 1140 {}
N -40 1140 -40 1240 {}
N 20 840 20 900 {}
N 20 930 20 950 {}
N 20 950 20 970 {}
N 20 1000 70 1000 {}
N 20 1030 20 1080 {}
N 20 1080 20 1110 {}
N 20 1140 70 1140 {}
N 20 1170 20 1190 {}
N 20 1190 20 1210 {}
N 20 1240 20 1300 {}
N 20 950 120 950 {}
N 120 950 120 960 {}
N 120 1020 120 1050 {}
N 120 990 170 990 {}
N 80 990 80 1080 {}
N 80 1080 80 1160 {}
N 20 1080 80 1080 {}
N 80 1160 140 1160 {}
N 20 1190 180 1190 {}
N 180 1100 180 1130 {}
N 180 1160 230 1160 {}
N 80 1080 260 1080 {}
N 260 960 280 960 {}
N 260 1160 280 1160 {}
N 260 960 260 1080 {}
N 260 1080 260 1160 {}
N 320 900 320 960 {}
N 320 1160 320 1220 {}
N 320 990 320 1060 {}
N 320 1060 320 1130 {}
N 320 1060 400 1060 {}
N 400 1060 460 1060 {}
N 400 1060 400 1020 {}
N 460 960 500 960 {}
N 460 1160 500 1160 {}
N 460 960 460 1060 {}
N 460 1060 460 1160 {}
N 540 900 540 960 {}
N 540 1160 540 1220 {}
N 540 990 540 1060 {}
N 540 1060 540 1130 {}
N 540 1060 620 1060 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 680 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 300 0 0 {name=p3 lab=iref}
C {ipin.sym} -960 1010 0 0 {name=p4 lab=en}
C {ipin.sym} -960 1460 0 0 {name=p8 lab=code[0..2]}
C {opin.sym} 1980 400 0 0 {name=p7 lab=en_out}
C {opin.sym} 1980 440 0 0 {name=p5 lab=enb}
C {opin.sym} 1980 480 0 0 {name=p9 lab=b[0..2]}
C {opin.sym} 1980 340 0 0 {name=p6 lab=ibias[0..11]}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 580 0 0 {name=MOFF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 580 0 0 {name=l9 lab=enb}
C {sg13g2_pr/cap_cpara.sym} 420 520 0 0 {name=CWREF model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 580 0 0 {name=MR[0..9] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 100 0 0 {name=MUC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=en_out}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MPC1 l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MPC2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 260 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 190 0 0 {name=l12 lab=pcu}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 580 0 0 {name=MN2 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1020 260 2 1 {name=CWPC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1140 380 0 0 {name=l14 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MPR l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=MPRC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 180 0 1 {name=l16 lab=pr}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 580 0 0 {name=MN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MUB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l17 lab=en_out}
C {sg13g2_pr/cap_cpara.sym} 1520 300 2 1 {name=CWPB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1520 340 0 1 {name=l19 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 100 0 0 {name=MO[0..11] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 260 0 0 {name=MOC[0..11] l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1790 260 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1740 180 0 1 {name=l21 lab=po[0..11]}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MSP1 l=3u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MSP2 l=3u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1140 0 0 {name=MSN2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1240 0 0 {name=MSN1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 990 0 0 {name=MSPF l=12u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1160 0 0 {name=MSNF l=12u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 960 0 0 {name=MEP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1160 0 0 {name=MEN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 960 0 0 {name=MBP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1160 0 0 {name=MBN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 840 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 70 1000 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 70 1140 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 120 1050 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 170 990 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 180 1100 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 230 1160 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 320 1220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 400 1020 0 1 {name=l32 lab=en_out}
C {lab_pin.sym} 540 900 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 1220 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 1060 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 20 1060 0 0 {name=l36 lab=trip}
C {lab_pin.sym} 20 960 0 0 {name=l37 lab=stackp}
C {lab_pin.sym} 20 1180 0 0 {name=l38 lab=stackn}
C {lab_pin.sym} -300 470 0 0 {name=l101 lab=ref}
C {lab_pin.sym} -300 1070 0 0 {name=l102 lab=en_filtered}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 330 0 0 {name=MSW l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 0 {name=l103 lab=en_out}
C {lab_pin.sym} 120 300 0 1 {name=l104 lab=iref}
C {lab_pin.sym} 120 360 0 1 {name=l105 lab=ref}
C {lab_pin.sym} 120 330 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 100 0 0 {name=MUR l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 100 0 0 {name=l107 lab=en_out}
C {lab_pin.sym} 2170 70 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2170 130 0 1 {name=l109 lab=pr}
C {lab_pin.sym} 2170 100 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 260 0 0 {name=MUO[0..11] l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 260 0 0 {name=l111 lab=en_out}
C {lab_pin.sym} 2170 230 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 2170 290 0 1 {name=l113 lab=po[0..11]}
C {lab_pin.sym} 2170 260 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/rhigh.sym} -900 1100 0 0 {name=RIN w=0.5e-6 l=368e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 1070 0 1 {name=l115 lab=en}
C {lab_pin.sym} -900 1130 0 1 {name=l116 lab=en_filtered}
C {sg13g2_pr/cap_cmim.sym} -760 1100 0 0 {name=CIN model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} -760 1070 0 1 {name=l117 lab=en_filtered}
C {lab_pin.sym} -760 1130 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 1000 0 0 {name=MPE1 l=130u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1000 0 0 {name=l119 lab=en_filtered}
C {lab_pin.sym} -540 970 0 1 {name=l120 lab=en_filtered}
C {lab_pin.sym} -540 1030 0 1 {name=l121 lab=pde1}
C {lab_pin.sym} -540 1000 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 1100 0 0 {name=MPE2 l=130u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1100 0 0 {name=l123 lab=pde1}
C {lab_pin.sym} -540 1070 0 1 {name=l124 lab=pde1}
C {lab_pin.sym} -540 1130 0 1 {name=l125 lab=pde2}
C {lab_pin.sym} -540 1100 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 1200 0 0 {name=MPE3 l=130u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1200 0 0 {name=l127 lab=pde2}
C {lab_pin.sym} -540 1170 0 1 {name=l128 lab=pde2}
C {lab_pin.sym} -540 1230 0 1 {name=l129 lab=vss}
C {lab_pin.sym} -540 1200 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 820 0 0 {name=MCAP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 820 0 0 {name=l131 lab=stackp}
C {lab_pin.sym} 420 790 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 420 850 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 420 820 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1070 0 0 {name=MCAPN l=5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l200 lab=stackn}
C {lab_pin.sym} 780 1040 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 780 1100 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 780 1070 0 1 {name=l203 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CTRIP model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l135 lab=trip}
C {lab_pin.sym} 700 930 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 1560 0 0 {name=MPD[0..2] l=100u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -840 1560 0 0 {name=l137 lab=ref}
C {lab_pin.sym} -800 1530 0 1 {name=l138 lab=code[0..2]}
C {lab_pin.sym} -800 1590 0 1 {name=l139 lab=vss}
C {lab_pin.sym} -800 1560 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 1460 0 0 {name=MCP[0..2] l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 1460 0 0 {name=l141 lab=code[0..2]}
C {lab_pin.sym} -480 1430 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} -480 1490 0 1 {name=l143 lab=codeb[0..2]}
C {lab_pin.sym} -480 1460 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1580 0 0 {name=MCN[0..2] l=12u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -520 1580 0 0 {name=l145 lab=code[0..2]}
C {lab_pin.sym} -480 1550 0 1 {name=l146 lab=codeb[0..2]}
C {lab_pin.sym} -480 1610 0 1 {name=l147 lab=vss}
C {lab_pin.sym} -480 1580 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1460 0 0 {name=MDP[0..2] l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1460 0 0 {name=l149 lab=codeb[0..2]}
C {lab_pin.sym} -80 1430 0 1 {name=l150 lab=en_late}
C {lab_pin.sym} -80 1490 0 1 {name=l151 lab=b[0..2]}
C {lab_pin.sym} -80 1460 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1580 0 0 {name=MDN[0..2] l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1580 0 0 {name=l153 lab=codeb[0..2]}
C {lab_pin.sym} -80 1550 0 1 {name=l154 lab=b[0..2]}
C {lab_pin.sym} -80 1610 0 1 {name=l155 lab=vss}
C {lab_pin.sym} -80 1580 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1580 0 0 {name=MDS[0..2] l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1580 0 0 {name=l157 lab=enb}
C {lab_pin.sym} 160 1550 0 1 {name=l158 lab=b[0..2]}
C {lab_pin.sym} 160 1610 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 160 1580 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 1580 0 0 {name=CB[0..2] model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 340 1550 0 1 {name=l161 lab=b[0..2]}
C {lab_pin.sym} 340 1610 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1460 0 0 {name=MLP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1460 0 0 {name=l163 lab=enb}
C {lab_pin.sym} 620 1430 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 620 1490 0 1 {name=l165 lab=en_late}
C {lab_pin.sym} 620 1460 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1580 0 0 {name=MLN l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1580 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 620 1550 0 1 {name=l168 lab=en_late}
C {lab_pin.sym} 620 1610 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 620 1580 0 1 {name=l170 lab=vss}
