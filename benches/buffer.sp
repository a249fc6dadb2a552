* CENOTA class-AB buffer closed-loop response inside its OTA, node 1 load

.include node_fixture.spice

.control
set num_threads=1

* INPUT TO BUFFER OUTPUT
* the buffer of Gs whose input is node 1 sees the node's own impedance, the one of Gin the source's
alter vdrive acmag = 1
option keepopinfo
ac dec 40 1 1g
setplot op1
let vref = v(vcm)
let cmmv = 1000*abs((v(v1p) + v(v1n))/2 - vref)
echo "cm_err_mv = $&cmmv"
setplot ac1
let hgin = db(v(xgin1.bufp)/v(inp))
let hgs = db(v(xgs.bufp)/v(v1n))
meas ac pgin max hgin
meas ac pgs max hgs
meas ac lgin find hgin at=10
meas ac lgs find hgs at=10
let peakgin = pgin - lgin
let peakgs = pgs - lgs
let peak = peakgin
if peakgs > peakgin
  let peak = peakgs
end
echo "peaking_db = $&peak"
.endc
.end
