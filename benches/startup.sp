* CENOTA start-up: supply, enable, vcm and iref ramped in 10 us with every node at vss

.include fixture.spice
vsup vsupply 0 dc {vdd} pwl(0 0 10u {vdd})

.control
set num_threads=1

* RAMPS
* en, vcm, the preamplifier common mode and iref rise with the supply
let vs = @vsup[dc]
let vh = vs/2
alter @ven[pwl] = [ 0 0 10u $&vs ]
alter @vvcm[pwl] = [ 0 0 10u $&vh ]
alter @vincm[pwl] = [ 0 0 10u $&vh ]
alter @iiref[pwl] = [ 0 0 10u 1u ]

tran 2u 6m uic
let vref = v(vcm)
let e1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
let e2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - vref)
let e3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
let e4 = abs((v(xdut.v4p) + v(xdut.v4n))/2 - vref)
let e5 = abs((v(outp) + v(outn))/2 - vref)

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
  echo "startup: a node common mode is still more than 20 mV from vcm at 6 ms"
  quit 1
end
let settle = 0
foreach k 1 2 3 4 5
  let tk = -1
  meas tran tk when e$k=0.02 fall=last
  if tk > settle
    let settle = tk
  end
end
let settlems = 1000*settle
echo "settle_ms = $&settlems"
.endc
.end
