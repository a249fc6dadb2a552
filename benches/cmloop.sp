* CENOTA common-mode loop gain of nodes 1 and 5, opened at the sense inputs by voltage injection

.include node_fixture.spice

.control
set num_threads=1

* LOOP GAIN
* the same source on both sides injects common mode only; T = -v(node)/v(sense)
alter vinj1p acmag = 1
alter vinj1n acmag = 1
alter vinj5p acmag = 1
alter vinj5n acmag = 1
option keepopinfo
ac dec 40 1 100meg

* COMMON MODE
* from the operating point that the AC analysis keeps
setplot op1
let vref = v(vcm)
let cm1 = abs((v(v1p) + v(v1n))/2 - vref)
let cm5 = abs((v(v5p) + v(v5n))/2 - vref)
let cmmv = 1000*cm1
if cm5 > cm1
  let cmmv = 1000*cm5
end
echo "cm_err_mv = $&cmmv"

setplot ac1

let t1 = -(v(v1p) + v(v1n))/(v(s1p) + v(s1n))
let t5 = -(v(v5p) + v(v5n))/(v(s5p) + v(s5n))
let t1db = db(t1)
let t5db = db(t5)
let t1ph = 180*cph(t1)/pi
let t5ph = 180*cph(t5)/pi
let f1 = -1
let f5 = -1
meas ac f1 when t1db=0 fall=1
meas ac f5 when t5db=0 fall=1
if f1 < 0
  echo "cmloop: node 1 loop gain never crosses unity"
  quit 1
end
if f5 < 0
  echo "cmloop: node 5 loop gain never crosses unity"
  quit 1
end
meas ac p1 find t1ph at=$&f1
meas ac p5 find t5ph at=$&f5
meas ac dc1 find t1db at=1
meas ac dc5 find t5db at=1
let pm1 = 180 + p1
let pm5 = 180 + p5
let pm = pm1
if pm5 < pm1
  let pm = pm5
end
echo "pm_node1_deg = $&pm1"
echo "pm_node5_deg = $&pm5"
echo "ugf_node1_hz = $&f1"
echo "ugf_node5_hz = $&f5"
echo "pm_deg = $&pm"
.endc
.end
