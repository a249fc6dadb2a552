* CENOTA supply power at code 7, the highest-current code, then supply current with en low, from one transient

.include fixture.spice
vsup vsupply 0 dc {vdd} sin({vdd} 5m 100)

* KLU needs tens of iterations a point, and drifts, once the holds are on; the sparse solver does not
.options sparse

.control
set num_threads=1
let vsupply = @vsup[dc]
let bit = vsupply
alter vcode0 dc = $&bit
alter vcode1 dc = $&bit
alter vcode2 dc = $&bit

* EN FALLS AT 12 MS
* one 10 us ramp
let fall = vsupply
alter @ven[pwl] = [ 0 $&fall 12e-3 $&fall 12.01e-3 0 ]
save vsupply vsup#branch refsupply vrefsupply#branch en ven#branch code0 vcode0#branch code1 vcode1#branch code2 vcode2#branch iref vdd vss vcm outp outn xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n xdut.v4p xdut.v4n
tran 10u 24m

* COMMON MODE AT THE OPERATING POINT
* the first point of the transient is its operating point
let vref = v(vcm)[0]
let errors = vector(5)
let errors[0] = abs((v(xdut.v1p)[0] + v(xdut.v1n)[0])/2 - vref)
let errors[1] = abs((v(xdut.v2p)[0] + v(xdut.v2n)[0])/2 - vref)
let errors[2] = abs((v(xdut.v3p)[0] + v(xdut.v3n)[0])/2 - vref)
let errors[3] = abs((v(xdut.v4p)[0] + v(xdut.v4n)[0])/2 - vref)
let errors[4] = abs((v(outp)[0] + v(outn)[0])/2 - vref)
let cmworst = vecmax(errors)
let cmmv = 1000*cmworst
echo "cm_err_mv = $&cmmv"

* ENABLED
* one ripple period, 2 ms after the operating point; iref's own supply and the current that the
* driven logic pins sink are counted with vdd's
let pdd = -v(vsupply)*i(vsup)
let pref = -v(refsupply)*i(vrefsupply)
let ppins = -v(en)*i(ven) - v(code0)*i(vcode0) - v(code1)*i(vcode1) - v(code2)*i(vcode2)
meas tran pavg avg pdd from=2m to=12m
meas tran prefavg avg pref from=2m to=12m
meas tran ppinsavg avg ppins from=2m to=12m
let supplyuw = 1e6*pavg
let refuw = 1e6*prefavg
let pinsuw = 1e6*ppinsavg
let power = supplyuw + refuw + pinsuw
echo "power_vdd_uw = $&supplyuw"
echo "power_iref_uw = $&refuw"
echo "power_pins_uw = $&pinsuw"
echo "power_uw = $&power"

* DISABLED
* one ripple period, starting 2 ms after en falls, with the same three sources of current
let ivdd = -i(vsup)
let iiref = -i(vrefsupply)
let ipins = -i(ven) - i(vcode0) - i(vcode1) - i(vcode2)
meas tran ivddavg avg ivdd from=14m to=24m
meas tran irefavg avg iiref from=14m to=24m
meas tran ipinsavg avg ipins from=14m to=24m
let vddna = 1e9*ivddavg
let refna = 1e9*irefavg
let pinsna = 1e9*ipinsavg
let offna = vddna + refna + pinsna
echo "idd_off_vdd_na = $&vddna"
echo "idd_off_iref_na = $&refna"
echo "idd_off_pins_na = $&pinsna"
echo "idd_off_na = $&offna"

* IREF PIN WITH EN LOW
* the reference source has a compliance, so the open pin must stay inside the rails
let above = v(iref) - v(vdd)
let below = v(vss) - v(iref)
meas tran irefhigh max v(iref) from=14m to=24m
meas tran irefabove max above from=14m to=24m
meas tran irefbelow max below from=14m to=24m
echo "iref_off_v = $&irefhigh"
let sides = vector(2)
let sides[0] = irefabove
let sides[1] = irefbelow
let beyond = 1000*vecmax(sides)
if beyond < 0
  let beyond = 0
end
echo "iref_off_beyond_mv = $&beyond"
.endc
.end
