* CENOTA integrator nodes 1 and 5 alone, each with the OTAs that drive it and its load

.include ../spice/cenota_ota.spice
.include ../build/xschem/cenota_bias.spice

* SUPPLY AND REFERENCES
vsup vsupply 0 dc {vdd}
rsup vsupply vdd 10
vgnd vss 0 0
vvcm vcmsource 0 dc {vdd/2}
rvcm vcmsource vcm 10k
vrefsupply refsupply 0 dc {vdd}
vrefmirror refmirror 0 dc {vdd}
iiref refcascode 0 dc 1u
xrefdiode refgate refgate refmirror refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefdiodecascode refcascode refcascode refgate refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopy refdrain refgate refsupply refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopycascode iref refcascode refdrain refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
crefgate refgate refmirror 2p
crefcascode refcascode refmirror 2p
riref refsupply iref 100meg
ven en 0 dc {vdd}
vcode0 code0 0 dc {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 dc {vdd*floor(code/4)}

* BIAS
* the bias block feeds the eight OTAs; its four other outputs feed the ibias diodes of the OTAs
* that are not simulated
xbias vdd vss iref en code0 code1 code2 en_ota enb b0 b1 b2 ib1 ib2 ib3 ib4 ib5 ib6 ib0 ib7 ib8 ib9 ib10 ib11 cenota_bias
xload0 ib0 ib0 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload7 ib7 ib7 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload8 ib8 ib8 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload11 ib11 ib11 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1

* INPUT
* preamplifier at vcm through 10 kohm and 10 pF per side
vdrive drive 0 dc 0 ac 0
einp inpsource vcmsource drive 0 0.5
einn innsource vcmsource drive 0 -0.5
rsp inpsource inp 10k
rsn innsource inn 10k
csp inp vss 10p
csn inn vss 10p

* NODE 1
* Gin twice, Gs and G21; node 2 is held at vcm
* vinj1p and vinj1n sit between the node and every sense input; iinj1p and iinj1n feed the sense side
xgin1 vdd vss inp inn v1p v1n s1p s1n vcm ib1 b0 b1 b2 en_ota enb cenota_ota
xgin2 vdd vss inp inn v1p v1n s1p s1n vcm ib2 b0 b1 b2 en_ota enb cenota_ota
xgs   vdd vss v1n v1p v1p v1n s1p s1n vcm ib3 b0 b1 b2 en_ota enb cenota_ota
xg21  vdd vss vcm vcm v1p v1n s1p s1n vcm ib4 b0 b1 b2 en_ota enb cenota_ota
vinj1p s1p v1p dc 0 ac 0
vinj1n s1n v1n dc 0 ac 0
iinj1p 0 s1p dc 0 ac 0
iinj1n 0 s1n dc 0 ac 0
xc1a v1p v1n cap_cmim w=44.90u l=44.90u m=1
xc1b v1n v1p cap_cmim w=44.90u l=44.90u m=1
xm1p v1p vss cap_cmim w=25.77u l=25.77u m=1
xm1n v1n vss cap_cmim w=25.77u l=25.77u m=1
xw1p v1p vss cparasitic c=50f
xw1n v1n vss cparasitic c=50f

* G12 as the gate load of node 1, driving node 2 held at vcm
* The held nodes copy vcm through controlled sources, so that the output current of G12 does not
* flow into the 10 kohm of the vcm feed.
xg12  vdd vss v1p v1n v2p v2n v2p v2n vcm ib10 b0 b1 b2 en_ota enb cenota_ota
ehold2p v2p 0 vcm 0 1
ehold2n v2n 0 vcm 0 1

* NODE 5
* G45 and GL with the 0.5 pF output loads; node 4 is held at vcm
xg45  vdd vss vcm vcm v5p v5n s5p s5n vcm ib5 b0 b1 b2 en_ota enb cenota_ota
xgl   vdd vss v5n v5p v5p v5n s5p s5n vcm ib6 b0 b1 b2 en_ota enb cenota_ota
vinj5p s5p v5p dc 0 ac 0
vinj5n s5n v5n dc 0 ac 0
iinj5p 0 s5p dc 0 ac 0
iinj5n 0 s5n dc 0 ac 0
xc5a v5p v5n cap_cmim w=43.96u l=43.96u m=1
xc5b v5n v5p cap_cmim w=43.96u l=43.96u m=1
xm5p v5p vss cap_cmim w=25.77u l=25.77u m=1
xm5n v5n vss cap_cmim w=25.77u l=25.77u m=1
xw5p v5p vss cparasitic c=50f
xw5n v5n vss cparasitic c=50f
cloadp v5p vss 0.5p
cloadn v5n vss 0.5p

* G54 as the gate load of node 5, driving node 4 held at vcm
xg54  vdd vss v5n v5p v4p v4n v4p v4n vcm ib9 b0 b1 b2 en_ota enb cenota_ota
ehold4p v4p 0 vcm 0 1
ehold4n v4n 0 vcm 0 1
