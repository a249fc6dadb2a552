* CENOTA DR-2: nodes 1 and 5 held at vdd with every OTA that drives them, then released

.include ../node_fixture.spice
.param code=3

* HOLD
* bench switches tie both sides of each node to vdd through 10 kohm until 0.1 ms
vhold hold 0 pwl(0 1 0.1m 1 0.11m 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=10k roff=1e15
s1p v1p vdd hold 0 holdswitch
s1n v1n vdd hold 0 holdswitch
s5p v5p vdd hold 0 holdswitch
s5n v5n vdd hold 0 holdswitch

.control
set num_threads=1
save vcm v1p v1n v5p v5n
tran 2u 6m

let vref = v(vcm)
let e1 = abs((v(v1p) + v(v1n))/2 - vref)
let e5 = abs((v(v5p) + v(v5n))/2 - vref)
meas tran held1 find v(v1p) at=0.09m
meas tran held5 find v(v5p) at=0.09m
let n = length(e1) - 1
let ends = vector(2)
let ends[0] = e1[n]
let ends[1] = e5[n]
let endmv = 1000*vecmax(ends)
echo "held_node1_v = $&held1"
echo "held_node5_v = $&held5"
echo "worst_end_cm_mv = $&endmv"
if vecmax(ends) > 0.02
  echo "dr2_from_vdd: a node common mode is still more than 20 mV from vcm at 6 ms"
  quit 1
end
meas tran t1 when e1=0.02 fall=last
meas tran t5 when e5=0.02 fall=last
let crossings = vector(2)
let crossings[0] = t1
let crossings[1] = t5
let settlems = 1000*(vecmax(crossings) - 0.11m)
echo "settle_ms = $&settlems"
.endc
.end
