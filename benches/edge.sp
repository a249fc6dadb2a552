* CENOTA every node of one OTA and the bias block while en falls and rises again

.include ota_fixture.spice
vsup vsupply 0 dc {vdd}
.param code=3 edge=10u
vedge edgetime 0 dc {edge}

* One OTA with the bias block is enough, because the en edge reaches every OTA through the same
* bias block outputs. The run holds no ladder operating point.

* KLU drifts once the holds are on; the sparse solver does not
.options sparse

.control
set num_threads=1
let vs = @vsup[dc]
let ramp = @vedge[dc]

* EN EDGES
* en falls at 100 us and rises at 1.1 ms
let fallstart = 100e-6
let fallend = fallstart + ramp
let risestart = 1.1e-3
let riseend = risestart + ramp
alter @ven[pwl] = [ 0 $&vs $&fallstart $&vs $&fallend 0 $&risestart 0 $&riseend $&vs ]

* every node is saved, because a node that a list leaves out is where the layout couples
tran 1u 2.5m

* RESTART
* the run must end enabled again, or a late excursion after en rises would go unseen
let n = length(v(xota.bufp)) - 1
let restart = abs(v(xota.bufp)[n] - v(xota.bufp)[0])
if restart > 0.05
  echo "edge: bufp is more than 50 mV from its operating point at 2.5 ms"
  quit 1
end

* BIAS ON, OFF AND ON AGAIN
* ib0, the OTA's bias diode, sits near 0.7 V while the bias runs and at vss while it is held, so a
* filter that never enabled cannot pass the restart check above
meas tran ibheld find v(ib0) at=1.05m
if v(ib0)[0] < 0.4
  echo "edge: the bias is not running before en falls"
  quit 1
end
if v(ib0)[n] < 0.4
  echo "edge: the bias is not running at 2.5 ms"
  quit 1
end
if ibheld > 0.1
  echo "edge: the bias is not held while en is low"
  quit 1
end

* the worst node is found by benches/edge.py
set filetype=binary
write edge.raw
.endc
.end
