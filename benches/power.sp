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
save vsupply vsup#branch refsupply vrefsupply#branch vcm outp outn xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n xdut.v4p xdut.v4n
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
* one ripple period, 2 ms after the operating point; iref's own supply is counted with vdd's
let pdd = -v(vsupply)*i(vsup)
let pref = -v(refsupply)*i(vrefsupply)
meas tran pavg avg pdd from=2m to=12m
meas tran prefavg avg pref from=2m to=12m
let supplyuw = 1e6*pavg
let refuw = 1e6*prefavg
let power = supplyuw + refuw
echo "power_vdd_uw = $&supplyuw"
echo "power_iref_uw = $&refuw"
echo "power_uw = $&power"

* DISABLED
* one ripple period, starting 2 ms after en falls
let ioff = -i(vsup)
meas tran iavg avg ioff from=14m to=24m
let offna = 1e9*iavg
echo "idd_off_na = $&offna"
.endc
.end
