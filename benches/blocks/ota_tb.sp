CENOTA OTA branch currents, leaves wired as in cenota_ota, fed by the bias block

.include ../../build/xschem/cenota_buffer.spice
.include ../../build/xschem/cenota_array.spice
.include ../../build/xschem/cenota_outstage.spice
.include ../../build/xschem/cenota_cmfb.spice
.include ../../build/xschem/cenota_bias.spice

.param code=7

* SUPPLY AND REFERENCES
* iref comes from the ladder fixture's PMOS copy on a supply of its own, so that both parts of
* the power row can be read apart
vdd vdd 0 {vdd}
vss vss 0 0
vrefsupply refsupply 0 dc {vdd}
vrefmirror refmirror 0 dc {vdd}
iiref refcascode 0 dc 1u
xrefdiode refgate refgate refmirror refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefdiodecascode refcascode refcascode refgate refmirror sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopy refdrain refgate refsupply refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
xrefcopycascode iref refcascode refdrain refsupply sg13_hv_pmos w=10u l=5u ng=1 m=1
crefgate refgate refmirror 2p
crefcascode refcascode refmirror 2p
riref refsupply iref 100meg
evcm vcm 0 vdd 0 0.5
ven en 0 {vdd}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*floor(code/4)}

* BIAS BLOCK
* ibias0 feeds the OTA, the other eleven outputs feed diodes as the OTAs that are not here
vbiasblock vdd dbias 0
xbias dbias vss iref en code0 code1 code2 en_ota enb b0 b1 b2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 cenota_bias
xload1 ib1 ib1 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload2 ib2 ib2 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload3 ib3 ib3 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload4 ib4 ib4 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload5 ib5 ib5 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload6 ib6 ib6 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload7 ib7 ib7 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload8 ib8 ib8 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload9 ib9 ib9 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload10 ib10 ib10 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
xload11 ib11 ib11 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1

* ONE OTA, EACH BLOCK ON ITS OWN AMMETER
* the same nets as spice/cenota_ota.spice, with the outputs held at vcm
vlocal vdd dlocal 0
vbufp vdd dbufp 0
vbufn vdd dbufn 0
varray vdd darray 0
vout vdd dout 0
vcmfb vdd dcmfb 0
XMNB ib0 ib0 vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
XMNP pbias ib0 vss vss sg13_hv_nmos w=1u l=20u ng=1 m=1
XMPB pbias pbias dlocal dlocal sg13_hv_pmos w=2u l=20u ng=1 m=1
xbufp dbufp vss vcm bufp gpp gnp ib0 pbias en_ota enb cenota_buffer
xbufn dbufn vss vcm bufn gpn gnn ib0 pbias en_ota enb cenota_buffer
xarray darray vss bufp bufn b0 b1 b2 ib0 pbias en_ota enb cenota_array
xout dout vss gpp gnp gpn gnn outp outn ib0 pbias en_ota enb cenota_outstage
xcmfb dcmfb vss outp outn vcm bufp bufn ib0 pbias en_ota enb cenota_cmfb
voutp outp vcm 0
voutn outn vcm 0

.options sparse

.control
set num_threads=1
op

* BLOCK SUPPLY CURRENTS
let supply = @vdd[dc]
let local_na = 1e9*i(vlocal)
let buffers_na = 1e9*(i(vbufp) + i(vbufn))
let array_na = 1e9*i(varray)
let outstage_na = 1e9*i(vout)
let cmfb_na = 1e9*i(vcmfb)
let ota_na = local_na + buffers_na + array_na + outstage_na + cmfb_na
let bias_na = 1e9*i(vbiasblock)
let iref_na = -1e9*i(vrefsupply)
echo "local_na = $&local_na"
echo "buffers_na = $&buffers_na"
echo "array_na = $&array_na"
echo "outstage_na = $&outstage_na"
echo "cmfb_na = $&cmfb_na"
echo "ota_na = $&ota_na"
echo "bias_block_na = $&bias_na"
echo "iref_supply_na = $&iref_na"

* FILTER POWER FROM THIS OTA
* twelve OTAs, the bias block and iref's supply, at the supply of the run
let filter_uw = 1e-3*supply*(12*ota_na + bias_na + iref_na)
echo "filter_power_uw = $&filter_uw"

* DEVICE CURRENTS, BUFFER P
foreach device xm5 xmd5 xmt1 xmt2 xmt3 xmsn xmbr xmfp
  let value = 1e9*abs(@n.xbufp.{$device}.nsg13_hv_pmos[ids])
  echo "bufp_{$device}_na = $&value"
end
foreach device xm6 xm1 xmk1 xmk2 xmsp xmd6 xmb xmbd xmfn
  let value = 1e9*abs(@n.xbufp.{$device}.nsg13_hv_nmos[ids])
  echo "bufp_{$device}_na = $&value"
end

* DEVICE CURRENTS, ARRAY
foreach device xmpg xmp2d xmp2m1
  let value = 1e9*abs(@n.xarray.{$device}.nsg13_hv_pmos[ids])
  echo "array_{$device}_na = $&value"
end
foreach device xmr xmng xmn2r xmn2s1 xmn2s2
  let value = 1e9*abs(@n.xarray.{$device}.nsg13_hv_nmos[ids])
  echo "array_{$device}_na = $&value"
end

* DEVICE CURRENTS, OUTPUT STAGE
foreach device xmdp2 xmbn xmcpp xmcpn
  let value = 1e9*abs(@n.xout.{$device}.nsg13_hv_pmos[ids])
  echo "outstage_{$device}_na = $&value"
end
foreach device xmbp xmdn1 xmcnp xmcnn
  let value = 1e9*abs(@n.xout.{$device}.nsg13_hv_nmos[ids])
  echo "outstage_{$device}_na = $&value"
end

* DEVICE CURRENTS, CMFB
foreach device xmpx xmpy xmpyz xmpxp xmpxn xmlb xmhs xmhr
  let value = 1e9*abs(@n.xcmfb.{$device}.nsg13_hv_pmos[ids])
  echo "cmfb_{$device}_na = $&value"
end
foreach device xmta xmtb xmnz xmnzp xmnzn xmls xmlf xmhb
  let value = 1e9*abs(@n.xcmfb.{$device}.nsg13_hv_nmos[ids])
  echo "cmfb_{$device}_na = $&value"
end
.endc
.end
