* CENOTA integrator nodes 1 and 5 alone, each with the OTAs that drive it and its load

.include ../spice/cenota_ota.spice

* SUPPLY AND REFERENCES
vsup vsupply 0 dc {vdd}
rsup vsupply vdd 10
vgnd vss 0 0
vvcm vcmsource 0 dc {vdd/2}
rvcm vcmsource vcm 10k
ven en 0 dc {vdd}
venb enb 0 dc 0
vcode0 b0 0 dc {vdd*(code - 2*floor(code/2))}
vcode1 b1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 b2 0 dc {vdd*floor(code/4)}

* BIAS
* six 100 nA outputs of the bias block, each a source with 100 Mohm in parallel
ibias1 vdd ib1 dc 100n
ibias2 vdd ib2 dc 100n
ibias3 vdd ib3 dc 100n
ibias4 vdd ib4 dc 100n
ibias5 vdd ib5 dc 100n
ibias6 vdd ib6 dc 100n
rbias1 vdd ib1 100meg
rbias2 vdd ib2 100meg
rbias3 vdd ib3 100meg
rbias4 vdd ib4 100meg
rbias5 vdd ib5 100meg
rbias6 vdd ib6 100meg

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
xgin1 vdd vss inp inn v1p v1n s1p s1n vcm ib1 b0 b1 b2 en enb cenota_ota
xgin2 vdd vss inp inn v1p v1n s1p s1n vcm ib2 b0 b1 b2 en enb cenota_ota
xgs   vdd vss v1n v1p v1p v1n s1p s1n vcm ib3 b0 b1 b2 en enb cenota_ota
xg21  vdd vss vcm vcm v1p v1n s1p s1n vcm ib4 b0 b1 b2 en enb cenota_ota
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

* NODE 5
* G45 and GL with the 0.5 pF output loads; node 4 is held at vcm
xg45  vdd vss vcm vcm v5p v5n s5p s5n vcm ib5 b0 b1 b2 en enb cenota_ota
xgl   vdd vss v5n v5p v5p v5n s5p s5n vcm ib6 b0 b1 b2 en enb cenota_ota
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
