* three fingers of one device (one drawn the other way round), a dummy, two fingers of another width
.subckt cell vdd vss a b g
X0 a g vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=10u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=0.5p pd=3u as=0.76p ps=4.38u w=4u l=10u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=10u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=10u pre_layout=0
X4 a g vss vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=84u pre_layout=0
X5 b vdd a vdd sg13_hv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=1u pre_layout=0
X6 a g vss vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=84u pre_layout=0
Cw0 a vss 1.5e-15
.ends cell
