* CENOTA common-mode loop gain of nodes 1 and 5, opened at the sense inputs

.include node_fixture.spice

.control
set num_threads=1
option keepopinfo

* VOLTAGE INJECTION
* the same source on both sides injects common mode only; Tv = -v(node)/v(sense)
alter vinj1p acmag = 1
alter vinj1n acmag = 1
alter vinj5p acmag = 1
alter vinj5n acmag = 1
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

* CURRENT INJECTION
* 1 A into each sense side; Ti = i(node side)/i(sense side)
alter vinj1p acmag = 0
alter vinj1n acmag = 0
alter vinj5p acmag = 0
alter vinj5n acmag = 0
alter iinj1p acmag = 1
alter iinj1n acmag = 1
alter iinj5p acmag = 1
alter iinj5n acmag = 1
ac dec 40 1 100meg

* LOOP GAIN
* The sense inputs load the node about as much as the node's own capacitors, so neither
* injection alone is accurate; T = (Tv Ti - 1)/(Tv + Ti + 2) combines the two.
let tv1 = -(ac1.v(v1p) + ac1.v(v1n))/(ac1.v(s1p) + ac1.v(s1n))
let tv5 = -(ac1.v(v5p) + ac1.v(v5n))/(ac1.v(s5p) + ac1.v(s5n))
let in1 = i(vinj1p) + i(vinj1n)
let in5 = i(vinj5p) + i(vinj5n)
let ti1 = in1/(2 - in1)
let ti5 = in5/(2 - in5)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t5 = (tv5*ti5 - 1)/(tv5 + ti5 + 2)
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
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat t1db t1ph t5db t5ph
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
