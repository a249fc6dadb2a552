* CENOTA buffer standby current over the supply range, and OTA supply current with en high and low

.include ota_fixture.spice
vsup vsupply 0 dc {vdd}
.param code=3

* M5 REPLICA
* The extracted OTA keeps no device names to probe, so Isb is read from a copy of M5 of buffer P
* whose gate, source and drain follow M5's own through ideal followers.
egate5 gate5 0 xota.gpp 0 1
esource5 source5 0 vdd 0 1
edrain5 drain5 0 xota.bufp 0 1
vm5 source5 source5m 0
xm5copy drain5 gate5 source5m source5 sg13_hv_pmos w=400u l=10u ng=100 m=1

.control
set num_threads=1

* STANDBY CURRENT
* M5 of buffer P; with no signal it carries Isb
let isb = vector(3)
let idd = vector(3)
let supplies = vector(3)
let supplies[0] = 3.0
let supplies[1] = 3.3
let supplies[2] = 3.6
let k = 0
while k < 3
  let vs = supplies[k]
  let vh = vs/2
  let bit = vs
  alter vsup dc = $&vs
  alter vrefsupply dc = $&vs
  alter vrefmirror dc = $&vs
  alter vvcm dc = $&vh
  alter ven dc = $&vs
  alter vcode0 dc = $&bit
  alter vcode1 dc = $&bit
  op
  let isb[k] = abs(i(vm5))
  let idd[k] = -i(vsup)
  let k = k + 1
end
let isb3v0 = 1e9*isb[0]
let isb3v3 = 1e9*isb[1]
let isb3v6 = 1e9*isb[2]
let change = 100*abs(isb[2] - isb[0])/isb[1]
let idd3v3 = 1e9*idd[1]
echo "isb_3v0_na = $&isb3v0"
echo "isb_3v3_na = $&isb3v3"
echo "isb_3v6_na = $&isb3v6"
echo "isb_change_pct = $&change"
echo "idd_on_na = $&idd3v3"

* DISABLED
* en low cuts iref, so the OTA's ibias and every current made from it fall to leakage
alter ven dc = 0
tran 10u 2m
meas tran ioff avg i(vsup) from=1m to=2m
let offna = -1e9*ioff
echo "idd_en_low_na = $&offna"
.endc
.end
