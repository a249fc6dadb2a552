* CENOTA internal nodes of one OTA while en falls and rises again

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
save vdd vss en xota.xarray.mid xota.xarray.mid0a xota.xarray.mid0b xota.xarray.mid1a xota.xarray.mid1b xota.xarray.sw2 xota.bufp xota.bufn
tran 1u 2.5m

* RESTART
* the run must end enabled again, or a late excursion after en rises would go unseen
let n = length(v(xota.bufp)) - 1
let restart = abs(v(xota.bufp)[n] - v(xota.bufp)[0])
if restart > 0.05
  echo "edge: bufp is more than 50 mV from its operating point at 2.5 ms"
  quit 1
end

* NODE RANGES
let midlow = vecmin(v(xota.xarray.mid))
let midhigh = vecmax(v(xota.xarray.mid))
let mid0alow = vecmin(v(xota.xarray.mid0a))
let mid0ahigh = vecmax(v(xota.xarray.mid0a))
let mid0blow = vecmin(v(xota.xarray.mid0b))
let mid0bhigh = vecmax(v(xota.xarray.mid0b))
let mid1alow = vecmin(v(xota.xarray.mid1a))
let mid1ahigh = vecmax(v(xota.xarray.mid1a))
let mid1blow = vecmin(v(xota.xarray.mid1b))
let mid1bhigh = vecmax(v(xota.xarray.mid1b))
let sw2low = vecmin(v(xota.xarray.sw2))
let sw2high = vecmax(v(xota.xarray.sw2))
let bufplow = vecmin(v(xota.bufp))
let bufphigh = vecmax(v(xota.bufp))
let bufnlow = vecmin(v(xota.bufn))
let bufnhigh = vecmax(v(xota.bufn))
echo "mid_min_v = $&midlow"
echo "mid_max_v = $&midhigh"
echo "mid0a_min_v = $&mid0alow"
echo "mid0a_max_v = $&mid0ahigh"
echo "mid0b_min_v = $&mid0blow"
echo "mid0b_max_v = $&mid0bhigh"
echo "mid1a_min_v = $&mid1alow"
echo "mid1a_max_v = $&mid1ahigh"
echo "mid1b_min_v = $&mid1blow"
echo "mid1b_max_v = $&mid1bhigh"
echo "sw2_min_v = $&sw2low"
echo "sw2_max_v = $&sw2high"
echo "bufp_min_v = $&bufplow"
echo "bufp_max_v = $&bufphigh"
echo "bufn_min_v = $&bufnlow"
echo "bufn_max_v = $&bufnhigh"

* EXCURSION BEYOND THE RAILS
* taken point by point against the vdd and vss nodes of the OTA. Each entry starts at 1 kV, so a
* node that is missing from the netlist stops the run instead of reading as inside the rails.
let beyond = 1000 + 0*vector(16)
let beyond[0] = vecmax(v(vss) - v(xota.xarray.mid))
let beyond[1] = vecmax(v(xota.xarray.mid) - v(vdd))
let beyond[2] = vecmax(v(vss) - v(xota.xarray.mid0a))
let beyond[3] = vecmax(v(xota.xarray.mid0a) - v(vdd))
let beyond[4] = vecmax(v(vss) - v(xota.xarray.mid0b))
let beyond[5] = vecmax(v(xota.xarray.mid0b) - v(vdd))
let beyond[6] = vecmax(v(vss) - v(xota.xarray.mid1a))
let beyond[7] = vecmax(v(xota.xarray.mid1a) - v(vdd))
let beyond[8] = vecmax(v(vss) - v(xota.xarray.mid1b))
let beyond[9] = vecmax(v(xota.xarray.mid1b) - v(vdd))
let beyond[10] = vecmax(v(vss) - v(xota.xarray.sw2))
let beyond[11] = vecmax(v(xota.xarray.sw2) - v(vdd))
let beyond[12] = vecmax(v(vss) - v(xota.bufp))
let beyond[13] = vecmax(v(xota.bufp) - v(vdd))
let beyond[14] = vecmax(v(vss) - v(xota.bufn))
let beyond[15] = vecmax(v(xota.bufn) - v(vdd))
let worst = vecmax(beyond)
if worst >= 1000
  echo "edge: a probed node is missing"
  quit 1
end
if worst < 0
  let worst = 0
end
let excursion = 1000*worst
echo "excursion_mv = $&excursion"
.endc
.end
