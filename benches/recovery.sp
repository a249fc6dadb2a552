* CENOTA recovery after the preamplifier output is held at vss for 1 ms

.include fixture.spice
vsup vsupply 0 dc {vdd} sin({vdd} 5m 100)

* KLU needs tens of iterations a point while the overload holds devices off; the sparse solver does not
.options sparse

.control
set num_threads=1
let vs = @vsup[dc]
let vh = vs/2
let bit = vs
alter vcode0 dc = $&bit
alter vcode1 dc = $&bit

* OVERLOAD
* both inputs fall to vss in 10 us at 0.5 ms and return at 1.5 ms
alter @vincm[pwl] = [ 0 $&vh 0.5m $&vh 0.51m 0 1.5m 0 1.51m $&vh ]
tran 5u 7.5m

let vref = v(vcm)
let e1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
let e2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - vref)
let e3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
let e4 = abs((v(xdut.v4p) + v(xdut.v4n))/2 - vref)
let e5 = abs((v(outp) + v(outn))/2 - vref)
meas tran depth max e1 from=0.5m to=1.51m
let depthmv = 1000*depth
echo "overload_cm_mv = $&depthmv"

* every node must end inside the window, then the last entry into it counts
let n = length(e1) - 1
let worstend = e1[n]
let tail = e2[n]
if tail > worstend
  let worstend = tail
end
let tail = e3[n]
if tail > worstend
  let worstend = tail
end
let tail = e4[n]
if tail > worstend
  let worstend = tail
end
let tail = e5[n]
if tail > worstend
  let worstend = tail
end
let endmv = 1000*worstend
echo "worst_end_cm_mv = $&endmv"
if worstend > 0.02
  echo "recovery: a node common mode is still more than 20 mV from vcm at 7.5 ms"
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
let last = 1.51m
if t1 > last
  let last = t1
end
if t2 > last
  let last = t2
end
if t3 > last
  let last = t3
end
if t4 > last
  let last = t4
end
if t5 > last
  let last = t5
end
let recoverms = 1000*(last - 1.51m)
echo "recover_ms = $&recoverms"
.endc
.end
