v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=gpp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=gnp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=gpn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=gnn}
C {opin.sym} -400 240 0 0 {name=p7 lab=outp}
C {opin.sym} -400 280 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=nbias}
C {ipin.sym} -400 360 0 0 {name=p10 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MCPP l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=spp}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=gpp}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=vdd}
T {one M5 finger, k = 1/100, 40 um2 for flicker} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MKPP l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=spp}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=vcp}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=vdd}
T {cascode, long L for rout} 580 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MKNP l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1060 30 0 1 {name=l20 lab=snp}
C {lab_pin.sym} 1020 0 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 1060 0 0 1 {name=l22 lab=vss}
T {cascode, long L for rout} 1100 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MCNP l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l23 lab=snp}
C {lab_pin.sym} 1580 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=gnp}
C {lab_pin.sym} 1580 0 0 1 {name=l26 lab=vss}
T {one M6 finger, k = 1/100, 40 um2 for flicker} 1620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MCPN l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=spn}
C {lab_pin.sym} 20 130 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l29 lab=gpn}
C {lab_pin.sym} 20 160 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MKPN l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 540 130 0 1 {name=l32 lab=spn}
C {lab_pin.sym} 500 160 0 0 {name=l33 lab=vcp}
C {lab_pin.sym} 540 160 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MKNN l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1060 190 0 1 {name=l36 lab=snn}
C {lab_pin.sym} 1020 160 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 1060 160 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MCNN l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l39 lab=snn}
C {lab_pin.sym} 1580 190 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1540 160 0 0 {name=l41 lab=gnn}
C {lab_pin.sym} 1580 160 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MBN l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l43 lab=vcn}
C {lab_pin.sym} 20 290 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 20 320 0 1 {name=l46 lab=vdd}
T {25 nA} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MDN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l47 lab=vcn}
C {lab_pin.sym} 540 350 0 1 {name=l48 lab=dn}
C {lab_pin.sym} 500 320 0 0 {name=l49 lab=vcn}
C {lab_pin.sym} 540 320 0 1 {name=l50 lab=vss}
T {two diodes put the copy drain near the M6 drain} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MDN2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 1060 350 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l53 lab=dn}
C {lab_pin.sym} 1060 320 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 320 0 0 {name=MDP1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l55 lab=dp}
C {lab_pin.sym} 1580 290 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1540 320 0 0 {name=l57 lab=dp}
C {lab_pin.sym} 1580 320 0 1 {name=l58 lab=vdd}
T {two diodes set the copy drain} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MDP2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l59 lab=vcp}
C {lab_pin.sym} 20 450 0 1 {name=l60 lab=dp}
C {lab_pin.sym} -20 480 0 0 {name=l61 lab=vcp}
C {lab_pin.sym} 20 480 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=MBP l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l63 lab=vcp}
C {lab_pin.sym} 540 510 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 540 480 0 1 {name=l66 lab=vss}
T {25 nA} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 0 670 0 1 {name=l68 lab=vss}
T {wire} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 640 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 610 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 300 670 0 1 {name=l70 lab=vss}
T {wire} 340 630 0 0 0.2 0.2 {}
T {typed out by xschem/generators/outstage.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}
