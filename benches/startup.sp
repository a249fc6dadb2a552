* CENOTA start-up: supply, enable, vcm and iref ramped over ramp (10 us by default) with every node at vss

.include fixture.spice
.param ramp=10u
vsup vsupply 0 dc {vdd} pwl(0 0 {ramp} {vdd})

.control
set num_threads=1

* RAMPS
* en, vcm, the preamplifier common mode and iref rise with the supply
let vs = @vsup[dc]
let vh = vs/2
let supplyramp = @vsup[pwl]
let rise = supplyramp[2]
alter @ven[pwl] = [ 0 0 $&rise $&vs ]
alter @vvcm[pwl] = [ 0 0 $&rise $&vh ]
alter @vincm[pwl] = [ 0 0 $&rise $&vh ]
alter @iiref[pwl] = [ 0 0 $&rise 1u ]

tran 2u 6m uic
let vref = v(vcm)
let e1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
let e2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - vref)
let e3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
let e4 = abs((v(xdut.v4p) + v(xdut.v4n))/2 - vref)
let e5 = abs((v(outp) + v(outn))/2 - vref)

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
  echo "startup: a node common mode is still more than 20 mV from vcm at 6 ms"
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
let last = 0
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
let settlems = 1000*last
echo "settle_ms = $&settlems"
.endc
.end
