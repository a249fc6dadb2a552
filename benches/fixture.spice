* CENOTA ladder fixture shared by the benches

.include ../spice/cenota.spice

* SUPPLY
* each bench drives vsupply itself; 10 ohm source impedance
rsup vsupply vdd 10
vgnd vss 0 0

* REFERENCES
* vcm through 10 kohm. iref comes from a cascoded PMOS copy on the reference's own supply, so
* that vsup carries the filter's current alone and an open iref pin rises only to that supply.
* The copy's diodes take their 1 uA from vrefmirror, so vrefsupply delivers only what enters the pin.
* The 100 Mohm across the copy is the reference's output resistance, with which the code table was
* set.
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

* INPUT
* one differential source, split about the preamplifier's common mode (vdd/2)
* the preamplifier gives 10 kohm and 10 pF per side
vdrive drive 0 dc 0 ac 1
vincm incm 0 dc {vdd/2}
einp inpsource incm drive 0 0.5
einn innsource incm drive 0 -0.5
rsp inpsource inp 10k
rsn innsource inn 10k
csp inp vss 10p
csn inn vss 10p

* FILTER
xdut vdd vss inp inn outp outn vcm iref en code0 code1 code2 cenota

* LOAD AND PROBE
* 0.5 pF per side of ADC driver input; eout only reads the differential output
cloadp outp vss 0.5p
cloadn outn vss 0.5p
eout outd 0 outp outn 1
