* CENOTA recovery after the preamplifier output is held at vss for 1 ms

.include fixture.spice
vsup vsupply 0 dc {vdd} sin({vdd} 5m 100)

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
let worstend = 0
foreach k 1 2 3 4 5
  let tail = e$k[n]
  if tail > worstend
    let worstend = tail
  end
end
if worstend > 0.02
  echo "recovery: a node common mode is still more than 20 mV from vcm at 7.5 ms"
  quit 1
end
let back = 1.51m
foreach k 1 2 3 4 5
  let tk = -1
  meas tran tk when e$k=0.02 fall=last
  if tk > back
    let back = tk
  end
end
let recoverms = 1000*(back - 1.51m)
echo "recover_ms = $&recoverms"
.endc
.end
