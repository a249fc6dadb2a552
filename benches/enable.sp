* CENOTA disable and enable during a 50 Hz tone of 100 mVpp, code 3

.include fixture.spice
vsup vsupply 0 dc {vdd} sin({vdd} 5m 100)

* KLU needs tens of iterations a point, and drifts, once the holds are on; the sparse solver does not
.options sparse

.control
set num_threads=1
let vs = @vsup[dc]
let bit = vs
alter vcode0 dc = $&bit
alter vcode1 dc = $&bit

* TONE AND EN
* en falls at 40 ms and rises at 42 ms, each over 10 us
alter @vdrive[sin] = [ 0 50m 50 ]
alter @ven[pwl] = [ 0 $&vs 40e-3 $&vs 40.01e-3 0 42e-3 0 42.01e-3 $&vs ]
save outd vcm outp outn xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n xdut.v4p xdut.v4n
tran 20u 82m
wrdata enable.dat v(outd)

let vref = v(vcm)
let e1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
let e2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - vref)
let e3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
let e4 = abs((v(xdut.v4p) + v(xdut.v4n))/2 - vref)
let e5 = abs((v(outp) + v(outn))/2 - vref)
meas tran drift1 max e1 from=40m to=42m
meas tran drift2 max e2 from=40m to=42m
meas tran drift3 max e3 from=40m to=42m
meas tran drift4 max e4 from=40m to=42m
meas tran drift5 max e5 from=40m to=42m
let drifts = vector(5)
let drifts[0] = drift1
let drifts[1] = drift2
let drifts[2] = drift3
let drifts[3] = drift4
let drifts[4] = drift5
let driftmv = 1000*vecmax(drifts)
echo "disabled_cm_mv = $&driftmv"

* SETTLING AFTER EN RISES
* every node must end inside the window, then the last exit from it counts
let n = length(e1) - 1
let ends = vector(5)
let ends[0] = e1[n]
let ends[1] = e2[n]
let ends[2] = e3[n]
let ends[3] = e4[n]
let ends[4] = e5[n]
let worstend = vecmax(ends)
let endmv = 1000*worstend
echo "worst_end_cm_mv = $&endmv"
if worstend > 0.02
  echo "enable: a node common mode is still more than 20 mV from vcm at 82 ms"
  quit 1
end

* a node that never left the window gives no crossing and keeps its -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
meas tran t1 when e1=0.02 fall=last
meas tran t2 when e2=0.02 fall=last
meas tran t3 when e3=0.02 fall=last
meas tran t4 when e4=0.02 fall=last
meas tran t5 when e5=0.02 fall=last
let crossings = vector(6)
let crossings[0] = 42m
let crossings[1] = t1
let crossings[2] = t2
let crossings[3] = t3
let crossings[4] = t4
let crossings[5] = t5
let settlems = 1000*(vecmax(crossings) - 42m)
echo "settle_ms = $&settlems"
.endc
.end
