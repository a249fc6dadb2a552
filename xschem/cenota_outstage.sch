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
C {ipin.sym} -400 400 0 0 {name=p11 lab=en}
C {ipin.sym} -400 440 0 0 {name=p12 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MCPP l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=spp}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=gpp}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
T {one M5 finger, k = 1/100, 40 um2 for flicker} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MKPP l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 540 -30 0 1 {name=l18 lab=spp}
C {lab_pin.sym} 500 0 0 0 {name=l19 lab=vcp}
C {lab_pin.sym} 540 0 0 1 {name=l20 lab=vdd}
T {cascode, long L for rout} 580 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MKNP l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1060 30 0 1 {name=l22 lab=snp}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=vcn}
C {lab_pin.sym} 1060 0 0 1 {name=l24 lab=vss}
T {cascode, long L for rout} 1100 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MCNP l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=snp}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=gnp}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
T {one M6 finger, k = 1/100, 40 um2 for flicker} 1620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MCPN l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=spn}
C {lab_pin.sym} 20 130 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l31 lab=gpn}
C {lab_pin.sym} 20 160 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MKPN l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 540 130 0 1 {name=l34 lab=spn}
C {lab_pin.sym} 500 160 0 0 {name=l35 lab=vcp}
C {lab_pin.sym} 540 160 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MKNN l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1060 190 0 1 {name=l38 lab=snn}
C {lab_pin.sym} 1020 160 0 0 {name=l39 lab=vcn}
C {lab_pin.sym} 1060 160 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MCNN l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l41 lab=snn}
C {lab_pin.sym} 1580 190 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1540 160 0 0 {name=l43 lab=gnn}
C {lab_pin.sym} 1580 160 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MBN l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l45 lab=vcn}
C {lab_pin.sym} 20 290 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 20 320 0 1 {name=l48 lab=vdd}
T {25 nA} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MDN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l49 lab=vcn}
C {lab_pin.sym} 540 350 0 1 {name=l50 lab=dn}
C {lab_pin.sym} 500 320 0 0 {name=l51 lab=vcn}
C {lab_pin.sym} 540 320 0 1 {name=l52 lab=vss}
T {two diodes put the copy drain near the M6 drain} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MDN2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l53 lab=dn}
C {lab_pin.sym} 1060 350 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l55 lab=dn}
C {lab_pin.sym} 1060 320 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 320 0 0 {name=MDP1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l57 lab=dp}
C {lab_pin.sym} 1580 290 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1540 320 0 0 {name=l59 lab=dp}
C {lab_pin.sym} 1580 320 0 1 {name=l60 lab=vdd}
T {two diodes set the copy drain} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MDP2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 20 450 0 1 {name=l62 lab=dp}
C {lab_pin.sym} -20 480 0 0 {name=l63 lab=vcp}
C {lab_pin.sym} 20 480 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=MBP l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l65 lab=vcp}
C {lab_pin.sym} 540 510 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 540 480 0 1 {name=l68 lab=vss}
T {25 nA} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=MOCN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l69 lab=vcn}
C {lab_pin.sym} 1060 510 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 1060 480 0 1 {name=l72 lab=vss}
T {cascodes off with en low} 1100 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 480 0 0 {name=MOCP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 1 {name=l73 lab=vcp}
C {lab_pin.sym} 1580 450 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1540 480 0 0 {name=l75 lab=en}
C {lab_pin.sym} 1580 480 0 1 {name=l76 lab=vdd}
T {typed out by xschem/generators/outstage.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}
