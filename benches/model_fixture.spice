* CENOTA one OTA for the model's parameters: inputs and outputs through ammeters

* SUPPLY AND REFERENCES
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
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0

* BIAS
* the eleven other outputs feed the ibias diodes of the ladder's other OTAs
xbias vdd vss iref en code0 code1 code2 en_ota enb b0 b1 b2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 cenota_bias
xload1 ib1 ib1 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload2 ib2 ib2 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload3 ib3 ib3 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload4 ib4 ib4 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload5 ib5 ib5 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload6 ib6 ib6 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload7 ib7 ib7 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload8 ib8 ib8 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload9 ib9 ib9 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload10 ib10 ib10 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload11 ib11 ib11 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1

* INPUT
* split about vcm as a ladder node is; the ammeters read the input current for Cin
vdrive drive 0 dc 0 ac 0
einp inpsource vcmsource drive 0 0.5
einn innsource vcmsource drive 0 -0.5
vinp inpsource inp dc 0
vinn innsource inn dc 0

* OUTPUT
* held at vcm, or driven about it for Go and Cout; the sense inputs see the outputs, as on a node
vout dout 0 dc 0 ac 0
eoutp outpsource vcmsource dout 0 0.5
eoutn outnsource vcmsource dout 0 -0.5
voutp outp outpsource dc 0
voutn outn outnsource dc 0

* OTA
xota vdd vss inp inn outp outn outp outn vcm ib0 b0 b1 b2 en_ota enb cenota_ota
