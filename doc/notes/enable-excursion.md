# Enable excursion

With en low every OTA holds its bias nodes at the rail that turns their devices off (design notes
Disabled state and the en transient, and Enable edge). The row enable_excursion requires every net
to stay within 300 mV of either rail while en falls and rises, at tt, ss and ff, codes 3 and 7,
with 10 ns and 10 us edges. The edge bench runs the drawn OTA extracted with capacitance and the
schematic bias block, and saves every node. We aim for 250 mV or less on the nets of the OTA.

## Failing case

Once the edge bench saved every node, the output stage's diode nodes dn and dp of the drawn OTA
went far past the rails when en rose. Worst xota.* net from `signoff sim signoff/cenota.toml edge
--corner tt,ss,ff` on commit 95a82b6 (extracted OTA, schematic bias block):

| Corner | code 3, 10 ns | code 3, 10 us | code 7, 10 ns | code 7, 10 us |
|---|---|---|---|---|
| tt | xout_dn 759.2 mV | xout_dn 756.9 mV | xout_dn 759.1 mV | xout_dn 756.9 mV |
| ss | xout_dn 645.1 mV | xout_dn 643.8 mV | xout_dn 645.1 mV | xout_dn 643.8 mV |
| ff | xout_dn 857.5 mV | xout_dn 842.8 mV | xout_dn 857.5 mV | xout_dn 842.7 mV |

xout_dn went below vss and xout_dp above vdd (445 mV to 686 mV). Several other nets of the OTA
were also past 250 mV. The figures below are the worst over both codes, which differ by less than
1 mV, for the 10 ns and the 10 us edge:

| Net | Edge of en | tt | ss | ff |
|---|---|---|---|---|
| xcmfb_ldn | falling | 372.6, 363.3 mV | 406.3, 397.3 mV | 320.7, 311.9 mV |
| xcmfb_hdn | falling | 320.7, 341.5 mV | 338.4, 359.0 mV | 289.1, 306.4 mV |
| xcmfb_ldp | falling | 276.4, 249.5 mV | 260.0, 237.8 mV | 270.3, 249.7 mV |
| xout_vcn | rising | 327.8, 327.7 mV | 385.9, 385.7 mV | 247.0, 247.0 mV |
| xout_vcp | rising | 306.6, 295.4 mV | 313.0, 278.2 mV | 280.5, 259.1 mV |

The schematic OTA (`--schematic`, tt, code 7, 10 us) left dn and dp inside the rails but showed
the CMFB clamp drains at 403.7 mV (ldn, ldp) and 410.3 mV (hdn, hdp).

## Cause

There were three causes:

- dno and dpo were drawn as shared nets, so their Metal3 tracks crossed both buffers (about
  316 um) in channels cn4 and cp2, between ibias and enb and between en and nbl. The extraction
  gave 33.5 fF from enb and 32.8 fF from ibias into xout_dn, and 36.0 fF from en into xout_dp, on
  nets of about 80 fF. With en low, dn sits between MDN1 and MDN2, which are both off because
  MOCN holds vcn at vss, so the 3.3 V step of enb divides onto dn until the junctions clamp it.
  dp behaves the same way with en.
- vcp and vcn are released at their rails when en rises and are driven only by the 13 nA of
  MBP and MBN once ibias and pbias have settled. The vcn track ran beside vcp (49.8 fF) and pbias
  (38.5 fF), which fall by 1.8 V and 0.84 V from 20 us to 70 us after en rises, and carried vcn
  to -0.33 V. The vcp track ran beside en (40.8 fF) and ibias (33.0 fF), which both rise.
- The CMFB clamp drains ldp, ldn, hdp and hdn float with en low, between the clamp (its gate vl
  or vh held off) and its current limit (gate pbias or nbias). In operation each drain sits at
  its rail through the limit devices in triode. When MOPB pulls pbias to vdd (or MOIB pulls
  nbias to vss), the channel and overlap charge of MLLP, MLLN (two 2/10 each) and MHLP, MHLN
  (two 1/10 each) lands on a drain net of about 13 fF of wiring.

## Fix

Layout (layout/cenota_ota.tcl):

- dno and dpo are no longer shared nets, so each track runs only between its two diodes on the
  bufn side. dno lies beside the vss track in cn4 and dpo beside the vdd track in cp2. The
  extracted coupling from enb into xout_dn fell to 0.02 fF and from en into xout_dp below 0.01 fF.
- vcp and vcn are no longer neighbours (10.0 fF left between them). In cp2 vcp lies beside
  pbias, which falls as en rises and so pulls vcp inwards, and vcn beside en and nbl, which rise.
  In cn4 vcp lies beside enb, which falls, and vcn stays beside outx.

The first reordering put vcp beside outx in cn4 as well as in cp1. The outputs then saw the rise of
vcp twice and the fall of vcn not at all when en fell, and the enable bench's disabled_cm_mv at tt
rose from 58.3 mV (node 3, commit 95a82b6) to 70.6 mV (node 1, commit f4a702d). A scratch run of
the same deck with the four CMFB holds deleted from the extracted netlist gave 70.5 mV, so the
holds played no part. With vcn back beside outx in cn4 the figure is 58.8 mV (node 1, layout of
commit c1ec3c4), and nbl, which had lain beside enb, now lies beside ibias and stays within 18 mV
of vss instead of 83 mV.

Circuit (xschem/cenota_cmfb.sch), four 1/1 um holds:

| Device | Type | Gate | Holds |
|---|---|---|---|
| MOLDP, MOLDN | PMOS | en | ldp, ldn at vdd |
| MOHDP, MOHDN | NMOS | enb | hdp, hdn at vss |

They switch on the same edge as MOPB and MOIB. pbias and ibias carry several pF, so the small
drains are held before the bias nodes move. The holds are drawn at the free ends of the two
clamp rows, so the area does not change. The new enb gate stub of MOHDN lengthened the enb track
of band 9 next to the vl track, which then took 3.9 fF from enb where the lm track ends, and vl
fell from 152 mV to 186 mV below vss at tt, code 7, 10 ns. vl and nb were swapped in band 9,
which leaves 0.49 fF from enb and puts vl beside ibias, which rises with en.

Before drawing the holds, a scratch run of the same point with the four devices added by hand to
the extracted netlist of commit 4ecb905 gave ldn 159.5 mV and xarray_mid 182.8 mV as the worst
nets, so the holds were drawn as sized.

## Results

`signoff sim signoff/cenota.toml edge --corner tt,ss,ff` on commit c1ec3c4, extracted OTA and
schematic bias block. excursion_mv is the bench figure, whose worst net is in the bias block at
every point (xbias.stackp at 10 ns, xbias.pr at 10 us). The worst xota.* net was read from each
run's edge.raw with the excursions function of benches/edge.py.

| Corner | Code | Edge | excursion_mv | Worst OTA net | Beyond the rail |
|---|---|---|---|---|---|
| tt | 3 | 10 ns | 9766.9 | xarray_mid | 164.9 mV below vss |
| tt | 3 | 10 us | 347.69 | xarray_mid | 167.2 mV below vss |
| tt | 7 | 10 ns | 9766.9 | xarray_mid | 182.9 mV below vss |
| tt | 7 | 10 us | 347.42 | xarray_mid | 184.5 mV below vss |
| ss | 3 | 10 ns | 9931.5 | xarray_mid | 156.7 mV below vss |
| ss | 3 | 10 us | 326.69 | xarray_mid | 158.3 mV below vss |
| ss | 7 | 10 ns | 9931.5 | xarray_mid | 167.2 mV below vss |
| ss | 7 | 10 us | 327.85 | xarray_mid | 168.3 mV below vss |
| ff | 3 | 10 ns | 9206.1 | xarray_mid | 166.8 mV below vss |
| ff | 3 | 10 us | 302.69 | xarray_mid | 169.6 mV below vss |
| ff | 7 | 10 ns | 9206.1 | xarray_mid | 191.8 mV below vss |
| ff | 7 | 10 us | 302.68 | xarray_mid | 194.1 mV below vss |

The worst OTA net is now the array midpoint, as in the design note Enable edge. xout_dn and
xout_dp stay inside the rails at every point. The nets that failed before now reach at most
65.8 mV (ldn), 49.4 mV (hdn), 47.7 mV (ldp), 35.9 mV (hdp), 6.1 mV (vcn) and 68.8 mV (vcp).
The next worst are vl (at most 149.9 mV), vbp and vh (at most 145.4 mV and 136.9 mV, all three at
ss) and the limiter nodes lim (at most 79.6 mV, tt).

On the schematic OTA (`signoff sim signoff/cenota.toml edge --corner tt --at code=7 --at
edge=10e-6 --schematic` on commit c1ec3c4) the clamp drains are inside as well, but the buffer
limiter node lim reaches 399.2 mV below vss and vl 281.8 mV. These two nets have more
capacitance in the drawn OTA (lim about 65 fF of wiring), which keeps them at the extracted
figures above. A change to the drawn buffers or to the CMFB references can bring them back, so
both are worth checking on the extracted OTA after any such change.

Checks on commit c1ec3c4:

- `signoff run signoff/cenota_ota.toml` gives SIGNOFF PASS, with 144 devices and 15 ports in
  LVS, gm_span 2.180 and cenota_ota.area_um2 = 83993 (unchanged).
- `make rules` passes, with the same margins as before (LU.b 12.95 um, Metal2 0.110 um, Metal3
  0.260 um).
- `signoff sim signoff/cenota.toml sweep --corner tt` gives 166.96, 189.4, 211.78, 234.31,
  263.44, 299.0, 334.83 and 370.91 Hz.
- `signoff sim signoff/cenota.toml enable --corner tt,ss,ff` gives disabled_cm_mv of 58.8, 54.3
  and 64.5 mV and settle_ms of 0.162, 0.169 and 0.149.
