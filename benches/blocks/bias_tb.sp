CENOTA bias distribution testbench

.include ../../build/xschem/cenota_bias.spice

* The header brings the ladder's 1 Tohm node shunts and KLU. A shunt of 1e30 ohm turns the
* shunts off, because they would swamp the current with en low.
.options reltol=1e-4 method=gear sparse rshunt=1e30

* SUPPLY AND ENABLE
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0

* REFERENCE CURRENT
* the PMOS copy of the ladder fixture, on a supply of its own
vrefsupply refsupply 0 dc {vdd}
vrefmirror refmirror 0 dc {vdd}
iiref refcascode 0 dc 1u
xrefdiode refgate refgate refmirror refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefdiodecascode refcascode refcascode refgate refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopy refdrain refgate refsupply refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopycascode iref refcascode refdrain refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
crefgate refgate refmirror 2p
crefcascode refcascode refmirror 2p

XDUT vdd vss iref en vss vss vss en_out enb b0 b1 b2 o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 cenota_bias

* OTA BIAS DIODES
* One ammeter and one diode per output, with the route to each OTA as wire load.
.subckt otaload o
vm o d 0
XMNB d d 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XCW o 0 cparasitic C=50f
.ends
XL0 o0 otaload
XL1 o1 otaload
XL2 o2 otaload
XL3 o3 otaload
XL4 o4 otaload
XL5 o5 otaload
XL6 o6 otaload
XL7 o7 otaload
XL8 o8 otaload
XL9 o9 otaload
XL10 o10 otaload
XL11 o11 otaload

.control
set num_threads=1
let supply = @vdd[dc]

* OUTPUTS AT THE CORNER SUPPLY
op
let iout = vector(12)
let iout[0] = i(v.xl0.vm)
let iout[1] = i(v.xl1.vm)
let iout[2] = i(v.xl2.vm)
let iout[3] = i(v.xl3.vm)
let iout[4] = i(v.xl4.vm)
let iout[5] = i(v.xl5.vm)
let iout[6] = i(v.xl6.vm)
let iout[7] = i(v.xl7.vm)
let iout[8] = i(v.xl8.vm)
let iout[9] = i(v.xl9.vm)
let iout[10] = i(v.xl10.vm)
let iout[11] = i(v.xl11.vm)
let ibias_na = mean(iout)*1e9
let ibias_min_na = vecmin(iout)*1e9
let ibias_max_na = vecmax(iout)*1e9
let idd_on_ua = -i(vdd)*1e6
set r_ibias_na = "$&ibias_na"
set r_ibias_min_na = "$&ibias_min_na"
set r_ibias_max_na = "$&ibias_max_na"
set r_idd_on_ua = "$&idd_on_ua"

* SUPPLY RANGE
alter vdd dc=3.0
alter ven dc=3.0
op
let ibias_3v0_na = i(v.xl0.vm)*1e9
set r_ibias_3v0_na = "$&ibias_3v0_na"
alter vdd dc=3.6
alter ven dc=3.6
op
let ibias_3v6_na = i(v.xl0.vm)*1e9
set r_ibias_3v6_na = "$&ibias_3v6_na"
alter vdd dc = $&supply

* DISABLED
alter ven dc=0
op
let idd_off_na = -i(vdd)*1e9
let ibias_off_na = i(v.xl0.vm)*1e9
set r_idd_off_na = "$&idd_off_na"
set r_ibias_off_na = "$&ibias_off_na"
alter ven dc = $&supply

* START-UP FROM A SUPPLY RAMP
save i(v.xl0.vm) i(v.xl11.vm)
tran 50n 100u 0 100n uic
let i0 = i(v.xl0.vm)
let final = i0[length(i0)-1]
let band = abs(i0-final)-0.02*final
meas tran tsettle when band=0 cross=last
let startup_us = tsettle*1e6
let ibias_tran_na = final*1e9
set r_startup_us = "$&startup_us"
set r_ibias_tran_na = "$&ibias_tran_na"

* RESULTS
echo "ibias_na = $r_ibias_na"
echo "ibias_min_na = $r_ibias_min_na"
echo "ibias_max_na = $r_ibias_max_na"
echo "ibias_3v0_na = $r_ibias_3v0_na"
echo "ibias_3v6_na = $r_ibias_3v6_na"
echo "idd_on_ua = $r_idd_on_ua"
echo "idd_off_na = $r_idd_off_na"
echo "ibias_off_na = $r_ibias_off_na"
echo "ibias_tran_na = $r_ibias_tran_na"
echo "startup_us = $r_startup_us"
.endc

.end
