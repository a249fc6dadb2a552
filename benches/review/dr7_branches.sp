* CENOTA DR-7: supply current of each block of one OTA at code 3 and code 7

.include models_tt.spice
.include ../../spice/cenota_ota.spice
.include ../../build/xschem/cenota_bias.spice
.param code=3

* SUPPLY AND REFERENCES
vsup vdd 0 dc {vdd}
vvcm vcm 0 dc {vdd/2}
vrefsupply refsupply 0 dc {vdd}
vrefmirror refmirror 0 dc {vdd}
iiref refcascode 0 dc 1u
xrefdiode refgate refgate refmirror refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefdiodecascode refcascode refcascode refgate refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopy refdrain refgate refsupply refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopycascode iref refcascode refdrain refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
crefgate refgate refmirror 2p
crefcascode refcascode refmirror 2p
ven en 0 dc {vdd}
vcode0 code0 0 dc {vdd}
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc 0
xbias vdd 0 iref en code0 code1 code2 en_ota enb b0 b1 b2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 cenota_bias
xload1 ib1 ib1 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1

* ONE OTA, EACH BLOCK ON ITS OWN AMMETER
vlocal vdd dlocal 0
vbufp vdd dbufp 0
vbufn vdd dbufn 0
varray vdd darray 0
vout vdd dout 0
vcmfb vdd dcmfb 0
XMNB ib0 ib0 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XMNP pbias ib0 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XMPB pbias pbias dlocal dlocal sg13_hv_pmos w=2u l=10u ng=1 m=1
xbufp dbufp 0 vcm bufp gpp gnp ib0 pbias dbufp 0 cenota_buffer
xbufn dbufn 0 vcm bufn gpn gnn ib0 pbias dbufn 0 cenota_buffer
xarray darray 0 bufp bufn b0 b1 b2 ib0 pbias darray 0 cenota_array
xout dout 0 gpp gnp gpn gnn outp outn ib0 pbias dout 0 cenota_outstage
xcmfb dcmfb 0 outp outn vcm bufp bufn ib0 pbias dcmfb 0 cenota_cmfb
voutp outp vcm 0
voutn outn vcm 0

.control
set num_threads=1
foreach state 0 1
  if $state = 1
    alter vcode2 dc = 3.3
  end
  op
  let total = i(vlocal) + i(vbufp) + i(vbufn) + i(varray) + i(vout) + i(vcmfb)
  echo "state $state (0 code 3, 1 code 7), currents in A"
  echo "  local $&i(vlocal) bufp $&i(vbufp) bufn $&i(vbufn) array $&i(varray)"
  echo "  out $&i(vout) cmfb $&i(vcmfb) ota_total $&total"
  echo "  supply source branch (bias block, one OTA, one load) $&i(vsup)"
end
.endc
.end
