* CENOTA supply power at code 3, and supply current with en low

.include fixture.spice
vsup vsupply 0 dc {vdd} sin({vdd} 5m 100)

.control
set num_threads=1
let vsupply = @vsup[dc]
let bit = vsupply
alter vcode0 dc = $&bit
alter vcode1 dc = $&bit

* ENABLED
op
let vref = v(vcm)
let cmworst = abs((v(outp) + v(outn))/2 - vref)
let cmnode = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmnode = abs((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmmv = 1000*cmworst
echo "cm_err_mv = $&cmmv"

* one ripple period after the operating point, averaged; idle current from a transient, not the op
tran 10u 12m 2m
let pdd = -v(vsupply)*i(vsup)
meas tran pavg avg pdd from=2m to=12m
let power = 1e6*pavg
echo "power_uw = $&power"

* DISABLED
alter ven dc = 0
tran 10u 3m 1m
let ioff = -i(vsup)
meas tran iavg avg ioff from=1m to=3m
let offna = 1e9*iavg
echo "idd_off_na = $&offna"
.endc
.end
