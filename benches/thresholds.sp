* CENOTA logic pin thresholds, pull-downs and open pins of the bias block

.include ../build/xschem/cenota_bias.spice

* The shunts would pull an open pin down on their own
.options sparse rshunt=1e30

* REFERENCES
* the ladder fixture's PMOS copy, one for each bias block; the copies of the blocks with open pins
* rise with their supplies
.subckt reference iref refsupply refmirror start=1u
iiref refcascode 0 dc {start} pwl(0 {start} 10u 1u)
xrefdiode refgate refgate refmirror refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefdiodecascode refcascode refcascode refgate refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopy refdrain refgate refsupply refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopycascode iref refcascode refdrain refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
crefgate refgate refmirror 2p
crefcascode refcascode refmirror 2p
riref refsupply iref 100meg
.ends
vrefsupply refsupply 0 dc {vdd}
vrefmirror refmirror 0 dc {vdd}
xreference iref refsupply refmirror reference

* LOADS OF TWELVE OTAS
* Each output feeds an ibias diode. The gate loads are twelve times one OTA's gate area at
* 4.4 fF/um2 (a 10/10 um sg13_hv_nmos in inversion, AC at tt) plus the wiring that the extraction
* of the drawn OTA puts on each net: en 10 um2 and 207 fF, enb 16 um2 and 240 fF, b0 to b2 1 um2
* and 3 fF.
.subckt otaloads vss en enb b0 b1 b2 o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11
xload0 o0 o0 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload1 o1 o1 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload2 o2 o2 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload3 o3 o3 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload4 o4 o4 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload5 o5 o5 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload6 o6 o6 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload7 o7 o7 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload8 o8 o8 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload9 o9 o9 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload10 o10 o10 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload11 o11 o11 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
cen en vss 3.0p
cenb enb vss 3.7p
cb0 b0 vss 85f
cb1 b1 vss 85f
cb2 b2 vss 85f
.ends

* BIAS BLOCK UNDER TEST
* every pin on its own source, en and the codes high
vsup vsupply 0 dc {vdd}
rsup vsupply vdd 10
vgnd vss 0 0
ven en 0 dc {vdd}
vcode0 code0 0 dc {vdd}
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc {vdd}
xbias vdd vss iref en code0 code1 code2 en_out enb b0 b1 b2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 cenota_bias
xfanout vss en_out enb b0 b1 b2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 otaloads

* EVERY PIN OPEN
* its supply rises from 0 V in 10 us, so that no operating point sets the open pins
vsupopen open_supply 0 dc 0 pwl(0 0 10u {vdd})
rsupopen open_supply open_vdd 10
xreferenceopen open_iref open_supply open_supply reference start=0
xopen open_vdd vss open_iref open_en open_code0 open_code1 open_code2 open_en_out open_enb
+ open_b0 open_b1 open_b2 open_ib0 open_ib1 open_ib2 open_ib3 open_ib4 open_ib5 open_ib6 open_ib7
+ open_ib8 open_ib9 open_ib10 open_ib11 cenota_bias
xfanoutopen vss open_en_out open_enb open_b0 open_b1 open_b2 open_ib0 open_ib1 open_ib2 open_ib3
+ open_ib4 open_ib5 open_ib6 open_ib7 open_ib8 open_ib9 open_ib10 open_ib11 otaloads

* CODE PINS OPEN, EN HIGH
vsupheld held_supply 0 dc 0 pwl(0 0 10u {vdd})
rsupheld held_supply held_vdd 10
xreferenceheld held_iref held_supply held_supply reference start=0
xheld held_vdd vss held_iref held_vdd held_code0 held_code1 held_code2 held_en_out held_enb
+ held_b0 held_b1 held_b2 held_ib0 held_ib1 held_ib2 held_ib3 held_ib4 held_ib5 held_ib6 held_ib7
+ held_ib8 held_ib9 held_ib10 held_ib11 cenota_bias
xfanoutheld vss held_en_out held_enb held_b0 held_b1 held_b2 held_ib0 held_ib1 held_ib2 held_ib3
+ held_ib4 held_ib5 held_ib6 held_ib7 held_ib8 held_ib9 held_ib10 held_ib11 otaloads

.control
set num_threads=1
let vs = @vsup[dc]
let half = vs/2
let span = 0.5e-3
let hold = 0.2e-3
let edge = 0.02e-3
let slot = 2*hold + edge

* TRIANGLES
* each pin in turn falls from vdd to 0 V over 0.5 ms and rises again, code0 first and en last;
* the first 0.2 ms are quiet for the pull-down currents
let t0 = 0.2e-3
let t1 = t0 + span
let t2 = t1 + span
alter @vcode0[pwl] = [ 0 $&vs $&t0 $&vs $&t1 0 $&t2 $&vs ]
let t0 = t2
let t1 = t0 + span
let t2 = t1 + span
alter @vcode1[pwl] = [ 0 $&vs $&t0 $&vs $&t1 0 $&t2 $&vs ]
let t0 = t2
let t1 = t0 + span
let t2 = t1 + span
alter @vcode2[pwl] = [ 0 $&vs $&t0 $&vs $&t1 0 $&t2 $&vs ]
let t0 = t2
let t1 = t0 + span
let t2 = t1 + span
alter @ven[pwl] = [ 0 $&vs $&t0 $&vs $&t1 0 $&t2 $&vs ]
let stop = t2 + 0.2e-3
tran 0.5u $&stop 0 1u

* PULL-DOWN CURRENTS
* every pin at vdd with en high, before the first triangle
meas tran ipd_en avg i(ven) from=0.1m to=0.2m
meas tran ipd_code0 avg i(vcode0) from=0.1m to=0.2m
meas tran ipd_code1 avg i(vcode1) from=0.1m to=0.2m
meas tran ipd_code2 avg i(vcode2) from=0.1m to=0.2m
meas tran idd_quiet avg i(vsup) from=0.1m to=0.2m
let pulldown = unitvec(4)
let pulldown[0] = -1e9*ipd_en
let pulldown[1] = -1e9*ipd_code0
let pulldown[2] = -1e9*ipd_code1
let pulldown[3] = -1e9*ipd_code2

* THRESHOLDS
* the pin voltage where its squared output crosses vdd/2; a crossing not found keeps its -1
let rising = -unitvec(4)
let falling = -unitvec(4)
let en_falls = -1
meas tran en_falls find v(en) when v(en_out)=$&half fall=1
let falling[0] = en_falls
let en_rises = -1
meas tran en_rises find v(en) when v(en_out)=$&half rise=1
let rising[0] = en_rises
let code0_falls = -1
meas tran code0_falls find v(code0) when v(b0)=$&half fall=1
let falling[1] = code0_falls
let code0_rises = -1
meas tran code0_rises find v(code0) when v(b0)=$&half rise=1
let rising[1] = code0_rises
let code1_falls = -1
meas tran code1_falls find v(code1) when v(b1)=$&half fall=1
let falling[2] = code1_falls
let code1_rises = -1
meas tran code1_rises find v(code1) when v(b1)=$&half rise=1
let rising[2] = code1_rises
let code2_falls = -1
meas tran code2_falls find v(code2) when v(b2)=$&half fall=1
let falling[3] = code2_falls
let code2_rises = -1
meas tran code2_rises find v(code2) when v(b2)=$&half rise=1
let rising[3] = code2_rises
if vecmin(rising) < 0
  echo "thresholds: a squared output never rose while its pin rose"
  quit 1
end
if vecmin(falling) < 0
  echo "thresholds: a squared output never fell while its pin fell"
  quit 1
end

* OPEN PINS
* The supplies of both blocks are up from 10 us. Their outputs count from 0.1 ms, because with
* en high a code pin reads as it floats until the reference that feeds its pull-down is up, and
* while the supply ramps an output is not yet defined.
meas tran openmax0 max v(open_en_out) from=0.1m
meas tran openmax1 max v(open_b0) from=0.1m
meas tran openmax2 max v(open_b1) from=0.1m
meas tran openmax3 max v(open_b2) from=0.1m
meas tran openmax4 max v(held_b0) from=0.1m
meas tran openmax5 max v(held_b1) from=0.1m
meas tran openmax6 max v(held_b2) from=0.1m
let openmax = unitvec(7)
let openmax[0] = openmax0
let openmax[1] = openmax1
let openmax[2] = openmax2
let openmax[3] = openmax3
let openmax[4] = openmax4
let openmax[5] = openmax5
let openmax[6] = openmax6
let heldon = v(held_en_out)[length(v(held_en_out)) - 1]
if heldon < half
  echo "thresholds: the block with en held high never enabled"
  quit 1
end

* RESULTS
* pins in the order en, code0, code1, code2
let value = rising[0]
echo "en_rise_v = $&value"
let value = falling[0]
echo "en_fall_v = $&value"
let value = rising[1]
echo "code0_rise_v = $&value"
let value = falling[1]
echo "code0_fall_v = $&value"
let value = rising[2]
echo "code1_rise_v = $&value"
let value = falling[2]
echo "code1_fall_v = $&value"
let value = rising[3]
echo "code2_rise_v = $&value"
let value = falling[3]
echo "code2_fall_v = $&value"
let value = pulldown[0]
echo "en_pulldown_na = $&value"
let value = pulldown[1]
echo "code0_pulldown_na = $&value"
let value = pulldown[2]
echo "code1_pulldown_na = $&value"
let value = pulldown[3]
echo "code2_pulldown_na = $&value"
let value = -1e6*idd_quiet
echo "idd_quiet_ua = $&value"
let value = vecmax(rising)
echo "rise_max_v = $&value"
let value = vecmin(falling)
echo "fall_min_v = $&value"
let value = vecmax(openmax)
echo "open_max_v = $&value"
let value = vecmax(pulldown)
echo "pulldown_max_na = $&value"

* BETWEEN THE THRESHOLDS
* each pin in turn, code0 first and en last, is brought down from vdd to the middle of its two
* thresholds and held there with the others high
let middle = (rising + falling)/2
let t0 = hold
let t1 = t0 + edge
let t2 = t1 + hold
let t3 = t2 + edge
let level = middle[1]
alter @vcode0[pwl] = [ 0 $&vs $&t0 $&vs $&t1 $&level $&t2 $&level $&t3 $&vs ]
let t0 = t0 + slot
let t1 = t1 + slot
let t2 = t2 + slot
let t3 = t3 + slot
let level = middle[2]
alter @vcode1[pwl] = [ 0 $&vs $&t0 $&vs $&t1 $&level $&t2 $&level $&t3 $&vs ]
let t0 = t0 + slot
let t1 = t1 + slot
let t2 = t2 + slot
let t3 = t3 + slot
let level = middle[3]
alter @vcode2[pwl] = [ 0 $&vs $&t0 $&vs $&t1 $&level $&t2 $&level $&t3 $&vs ]
let t0 = t0 + slot
let t1 = t1 + slot
let t2 = t2 + slot
let t3 = t3 + slot
let level = middle[0]
alter @ven[pwl] = [ 0 $&vs $&t0 $&vs $&t1 $&level $&t2 $&level $&t3 $&vs ]
let stop = t3 + hold
tran 0.5u $&stop 0 1u

* the supply current over the second half of each hold; the largest is the figure
let between = unitvec(4)
let finish = slot
let begin = finish - hold/2
meas tran idd_code0 avg i(vsup) from=$&begin to=$&finish
let between[1] = -1e6*idd_code0
let finish = finish + slot
let begin = finish - hold/2
meas tran idd_code1 avg i(vsup) from=$&begin to=$&finish
let between[2] = -1e6*idd_code1
let finish = finish + slot
let begin = finish - hold/2
meas tran idd_code2 avg i(vsup) from=$&begin to=$&finish
let between[3] = -1e6*idd_code2
let finish = finish + slot
let begin = finish - hold/2
meas tran idd_en avg i(vsup) from=$&begin to=$&finish
let between[0] = -1e6*idd_en
let value = between[0]
echo "en_between_ua = $&value"
let value = between[1]
echo "code0_between_ua = $&value"
let value = between[2]
echo "code1_between_ua = $&value"
let value = between[3]
echo "code2_between_ua = $&value"
let value = vecmax(between)
echo "between_ua = $&value"
.endc
.end
