* CENOTA DR-2: every integrator node held at vdd, then released

.include models_tt.spice
.include ../../spice/cenota_ota.spice
.include ../../build/xschem/cenota_bias.spice
.include ../../build/review/cenota_exposed.spice


* SUPPLY
* each bench drives vsupply itself; 10 ohm source impedance
rsup vsupply vdd 10
vgnd vss 0 0

* REFERENCES
* vcm through 10 kohm; iref 1 uA with 100 Mohm in parallel, from the reference's own supply
* so that vsup carries the filter's current alone
vvcm vcmsource 0 dc {vdd/2}
rvcm vcmsource vcm 10k
vrefsupply refsupply 0 dc {vdd}
iiref refsupply iref dc 1u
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
* the integrator nodes are brought out so that the bench can hold them
xdut vdd vss inp inn outp outn vcm iref en code0 code1 code2 v1p v1n v2p v2n v3p v3n v4p v4n
+ cenota_exposed

* LOAD AND PROBE
* 0.5 pF per side of ADC driver input; eout only reads the differential output
cloadp outp vss 0.5p
cloadn outn vss 0.5p
eout outd 0 outp outn 1
vsup vsupply 0 dc {vdd}
.options reltol=1e-4 method=gear rshunt=1e12 klu

* HOLD
* bench switches tie every node to vdd through 10 kohm until 0.1 ms
vhold hold 0 pwl(0 1 0.1m 1 0.11m 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=10k roff=1e15
s1p v1p vdd hold 0 holdswitch
s1n v1n vdd hold 0 holdswitch
s2p v2p vdd hold 0 holdswitch
s2n v2n vdd hold 0 holdswitch
s3p v3p vdd hold 0 holdswitch
s3n v3n vdd hold 0 holdswitch
s4p v4p vdd hold 0 holdswitch
s4n v4n vdd hold 0 holdswitch
s5p outp vdd hold 0 holdswitch
s5n outn vdd hold 0 holdswitch

.control
set num_threads=1
tran 2u 6m

* elementwise maximum of the five node errors
let vref = v(vcm)
let c1 = (v(v1p) + v(v1n))/2
let c2 = (v(v2p) + v(v2n))/2
let c3 = (v(v3p) + v(v3n))/2
let c4 = (v(v4p) + v(v4n))/2
let c5 = (v(outp) + v(outn))/2
let worst = abs(c1 - vref)
let e = abs(c2 - vref)
let worst = (worst + e + abs(worst - e))/2
let e = abs(c3 - vref)
let worst = (worst + e + abs(worst - e))/2
let e = abs(c4 - vref)
let worst = (worst + e + abs(worst - e))/2
let e = abs(c5 - vref)
let worst = (worst + e + abs(worst - e))/2
wrdata dr2_from_vdd_cm.dat c1 c2 c3 c4 c5
meas tran held find c3 at=0.09m
meas tran endtime find time at=6m
meas tran settle when worst=0.02 fall=last
let settlems = 1000*(settle - 0.11m)
echo "held_cm_v = $&held"
echo "settle_after_release_ms = $&settlems"
.endc
.end
