# Buffer headroom at ff and 70 C

The class-AB buffer returns the 50 nA of its floating pair to vss through MB, a copy of nbias whose
drain is the gate node gn of M6. buffer_tb prints headroom_mv, the least |vds| - |vdss| over the
drain-end devices of each stack, and it is held to the plan's 200 mV at every crossing of
benches/crossings.toml. On the leaves of commit 6200767 it reads 148.4 mV at ff_hot_low and
149.0 mV at the locked ff corner (3.6 V), and MB is the least device at every crossing.

## Cause

nbias is the OTA's ibias pin. cenota_bias sources 100 nA into the diode XMNB (1/10 um) in
spice/cenota_ota.spice, and every NMOS current source of the OTA is a 1 um wide copy of it whose
ratio is set by its length:

| Copy | Cell | W/L (um) | Current |
|---|---|---|---|
| XMNP, which makes pbias | cenota_ota | 1/10 | 100 nA |
| MK1, MK2 (Ib) | buffer | 1/20 each | 50 nA each |
| MB (floating-pair return) | buffer | 1/20 | 50 nA |
| MSP | buffer | 1/80 | 12.5 nA |
| MNG (IG), MN2S1 and MN2S2 (b2 step), MN2R | array | 1/10, 1/10 and 1/40, 1/40 | 100 nA, 125 nA, 25 nA |
| MBP | outstage | 1/40 | 25 nA |
| MTA, MTB, MLS, MHB, MHLP1, MHLP2, MHLN1, MHLN2 | cmfb | 1/40 to 1/160, and 1/10 | 6.25 nA to 100 nA |

Every copy runs at the diode's 1000 nA per square, so all of them share its inversion level and
its VDSAT, 0.189 V for MB at ff and 70 C. MB's drain sits at VGS6, the gate voltage of the
100-finger M6 at Isb. M6 runs at 7.5 nA per square, deep in weak inversion, and its VGS falls
faster with a fast process and heat than MB's VDSAT does. At ss and 0 C the two are 0.526 V and
0.170 V, at ff and 70 C 0.337 V and 0.189 V.

The margin can grow in two ways:

- MB's VDSAT falls if MB runs at a lower current density, a larger W/L at the same 50 nA, which
  needs a gate voltage below nbias. In the PSP models VDSAT settles near 0.116 V (3.9 kT/q) in deep
  weak inversion, so this way gives at most about 220 mV.
- gn rises if M6 gets a smaller W/L at the same Isb, by about 25 mV to 30 mV at 70 C for each
  factor of two. MD6 and the output copies must follow, because the Isb multiple and k = 1/100 are
  set by matched fingers.

| sg13_hv_nmos at ff, 70 C | 1/20 | 2/20 | 4/20 | 8/20 | 16/20 | 64/20 | 200/20 |
|---|---|---|---|---|---|---|---|
| VDSAT at 50 nA (V) | 0.189 | 0.159 | 0.140 | 0.129 | 0.123 | 0.118 | 0.116 |

| M6 at 300 nA, ff, 70 C | 400/10 | 400/20 | 200/20 | 200/40 |
|---|---|---|---|---|
| VGS6 (V) | 0.337 | 0.361 | 0.391 | 0.421 |

These two tables come from a plain `ngspice -b` deck outside the repository (a diode and one
copy, or M6 alone, on cornerMOShv.lib mos_ff at 70 C). Unless a sentence names another command,
the other figures come from `signoff sim benches/crossings.toml BENCH --corner CORNER` on the
schematic leaves.

## Attempts

Each attempt is a schematic change on commit 6200767, with tests/cases/leaf_devices.txt recorded
again from its netlists. The patches themselves were not kept; each is described in full here.

1. MB on a bias of its own. MB becomes four 4/20 um fingers on a new node nbl,
   held by the diode MBD (one 4/20 um finger) that MBR (2/80 um PMOS on pbias, like MSN) feeds with
   12.5 nA. MB then carries 50 nA at a sixteenth of the old current density. MOBL (1/1 um, enb)
   holds nbl at vss with en low. The buffer draws 12.5 nA more (25 nA per OTA) and holds about
   540 um2 more gate.
2. The whole nbias mirror eight times wider. Every nbias device goes from 1 um to
   8 um at the same length: XMNB and XMNP in spice/cenota_ota.spice and the 17 copies in the four
   leaves. The block testbenches carry their own copy of the OTA's local bias (XMNB and XMNP, and
   the diode load of bias_tb), widened the same way so that they still stand for the OTA. No limit
   or measurement of a testbench changes.
3. M6 on 2/20 um fingers. M6 becomes 100 fingers of 2/20 um (the same 4000 um2 of
   gate), MD6 four of them, and the output copies MCNP and MCNN one each (40 um2, as before). M6 is
   then four times nearer moderate inversion. The class-AB limiter lets gn rise about 55 mV above
   rest, which gave M6 a peak of 3.6 Isb in the code 7 transient of buffer_tb at ff_hot_low and
   now gives 3.1 Isb, so hd3_db fell from 82.4 dB to 39.1 dB there. ML therefore goes from 8 to 10
   times MFN (20 fingers), which brings hd3_db back to 82.6 dB. The peak currents come from the
   run deck of buffer_tb with ngspice -b and the transient alone.

headroom_mv of buffer_tb, at least 200 mV, on the schematic leaves:

| Circuit | ff_hot_low | ss_cold | tt | ss_bcs | ff_wcs | ff | Command | Netlist |
|---|---|---|---|---|---|---|---|---|
| commit 6200767 | 148.4 (missed) | 356.6 | 269.6 | 311.6 | 225.2 | 149.0 (missed) | `signoff sim benches/crossings.toml buffer_tb --corner` with the column's corner | schematic leaves |
| attempt 1 | 214.5 | 424.8 | 336.2 | 379.8 | 290.3 | 214.6 | the same | schematic leaves |
| attempt 2 | 208.4 | 418.4 | 330.2 | 373.7 | 284.4 | 209.1 | the same | schematic leaves |
| attempt 3 | 207.2 | 405.0 | 321.8 | 364.3 | 276.9 | 207.9 | the same | schematic leaves |

Judged figures of the block testbenches that moved by more than 1%, as the range over tt,
ss_cold, ff_hot_low, ss_bcs and ff_wcs. Attempts 1 and 3 leave nbias alone, so array_tb, cmfb_tb
and bias_tb were run for attempt 2 only, and bias_tb gave the same figures as on commit 6200767.

| Attempt | Figure | Limit | Commit 6200767 | Attempt | Verdict | Command | Netlist |
|---|---|---|---|---|---|---|---|
| 1 | buffer_tb.isb_3v6_na | 240 to 360 | 285.1 to 293.5 | 281.4 to 292.7 | met | `signoff sim benches/crossings.toml buffer_tb --corner` each crossing | schematic leaves |
| 1 | buffer_tb.rout_kohm | at most 6.62 | 0.184 to 0.269 | 0.183 to 0.261 | met | the same | schematic leaves |
| 1 | buffer_tb.noise_uv | at most 20 | 12.11 to 12.96 | 13.35 to 14.27 | met | the same | schematic leaves |
| 1 | outstage_tb.noise_uv | at most 55 | 44.46 to 48.36 | 45.13 to 48.71 | met | `signoff sim benches/crossings.toml outstage_tb --corner` each crossing | schematic leaves |
| 2 | buffer_tb.isb_na and isb_3v0_na | 240 to 360 | 280.8 to 289.4 | 295.2 to 302.3 | met | `signoff sim benches/crossings.toml buffer_tb --corner` each crossing | schematic leaves |
| 2 | buffer_tb.isb_3v6_na | 240 to 360 | 285.1 to 293.5 | 299.9 to 306.6 | met | the same | schematic leaves |
| 2 | buffer_tb.rout_kohm | at most 6.62 | 0.184 to 0.269 | 0.177 to 0.258 | met | the same | schematic leaves |
| 2 | buffer_tb.noise_uv | at most 20 | 12.11 to 12.96 | 11.44 to 12.21 | met | the same | schematic leaves |
| 2 | buffer_tb.low_input_i6_ratio | at most 4 | 3.577 to 3.939 | 3.254 to 3.561 | met | the same | schematic leaves |
| 2 | outstage_tb.rout_p_gohm and rout_n_gohm | at least 10 | 1.89e4 to 1.04e5 | 1.88e4 to 9.99e4 | met | `signoff sim benches/crossings.toml outstage_tb --corner` each crossing | schematic leaves |
| 2 | outstage_tb.noise_uv | at most 55 | 44.46 to 48.36 | 45.33 to 49.71 | met | the same | schematic leaves |
| 2 | outstage_tb.headroom_mv | at least 200 | 286.1 to 554.9 | 276.2 to 544.7 | met | the same | schematic leaves |
| 2 | array_tb.span | 2.0 to 2.45 | 2.193 to 2.212 | 2.258 to 2.286 | met | `signoff sim benches/crossings.toml array_tb --corner` each crossing | schematic leaves |
| 2 | array_tb.step_max_pct | at most 18 | 13.32 | 15.36 to 16.74 | met | the same | schematic leaves |
| 2 | array_tb.vov_code4_mv | at least 400 | 655.8 to 705.4 | 671.8 to 720.9 | met | the same | schematic leaves |
| 3 | buffer_tb.rout_kohm | at most 6.62 | 0.184 to 0.269 | 0.210 to 0.296 | met | `signoff sim benches/crossings.toml buffer_tb --corner` each crossing | schematic leaves |
| 3 | buffer_tb.low_input_i6_ratio | at most 4 | 3.577 to 3.939 | 3.528 to 3.635 | met | the same | schematic leaves |
| 3 | outstage_tb.rout_p_gohm and rout_n_gohm | at least 10 | 1.89e4 to 1.04e5 | 1.95e4 to 1.29e5 | met | `signoff sim benches/crossings.toml outstage_tb --corner` each crossing | schematic leaves |
| 3 | outstage_tb.noise_uv | at most 55 | 44.46 to 48.36 | 43.28 to 46.31 | met | the same | schematic leaves |
| 3 | outstage_tb.headroom_mv at ss_cold | at least 200 | 286.1 | -71.7 | missed | `signoff sim benches/crossings.toml outstage_tb --corner ss_cold` | schematic leaves |

Every other judged row of the testbenches run for each attempt stays met and moves by less
than 1%.

Some unjudged figures moved as well:

- Attempt 1 adds 11.3 nA to 14.1 nA to ibuf_na and 22.5 nA to 28.3 nA to the isupply_na of
  outstage_tb (two buffers).
- Attempt 2 moves the ratios of every mirror on nbias, because the copies now run nearer weak
  inversion. The buffer's offset_na, -2.0 nA to 0.1 nA before, reads 8.6 nA to 10.3 nA. The
  array's b2 step (r_code3_kohm over r_code4_kohm) grows from 1.124 to 1.160 at tt. That step is
  the step_max_pct above, and it raises the step residual of the cutoff budget from 1.064 to
  about 1.08, more than the 1.4% of margin at each edge. imid_na, 1.5 nA to 2.7 nA before, reads
  10.6 nA to 13.2 nA, and the CMFB's istby_na, 296 nA to 303 nA before, reads 327 nA to 333 nA.
  The eight-fold width adds about 5,600 um2 of gate to each OTA.
- In attempt 3 the outstage_tb miss is a lost operating point, not a circuit fault. At ss_cold
  with both outputs held 250 mV below vdd/2, dynamic gmin stepping, true gmin stepping and source
  stepping all fail, and ngspice's transient fallback stops on a state with gnp at 2.5 mV and the
  cascode bias vcn at 59 mV, where MBN on pbias would source 25 nA. The outputs are held by
  voltage sources and reach only the cascode drains, so snp and spp do not move with them. At the
  standby operating point of the same run, snp (0.778 V) and spp (2.133 V) equal those of
  commit 6200767 within 1 mV, which puts the margin at the swing ends at the 286 mV of XMKPP, as
  before. These node voltages come from the run deck of outstage_tb with ngspice -b and one
  operating point. Whether the operating point is found depends on small changes: with M6, MD6
  and ML changed it converges, and with the copies changed as well it does not.

## As drawn

The ladder benches (cmloop, startup, enable) run on the extracted OTA, so an attempt reaches them
only once layout/cenota_ota.tcl draws it. Attempt 1 as sized above does not fit the band rows: MB
as four 4/20 um fingers is an 82.5 um wide ring, MBR (2/80 um) an 81.4 um one, and every band row
already holds a 40 um to 84 um device within the 158 um half-width that the M5 and M6 arrays set.
So attempt 1 is drawn with the same current density in MB and shorter devices:

| Device | Attempt 1 | As drawn | Row |
|---|---|---|---|
| MB | 16/20 um in 4 fingers, 50 nA | 8/10 um in 4 fingers, 50 nA | n2, in place of the old MB |
| MBD | 4/20 um, 12.5 nA | 8/10 um in 4 fingers, 50 nA (MB is its 1:1 copy) | n4 |
| MBR | 2/80 um PMOS, 12.5 nA | 2/20 um PMOS, 50 nA, the size of MT1 to MT3 | p2 |
| MOBL | 1/1 um on enb | 1/1 um on enb | n1 |

nbl runs on a Metal2 lane of its own at 10 um from the centre line, with tracks in channels cn4,
cn2, cn1 and cp2. Three smaller sets were tried on the schematic leaves first, with
`signoff sim benches/crossings.toml buffer_tb --corner CORNER`:

| MB, MBD, MBR (W/L in um, x fingers) | Corner | headroom_mv | noise_uv | low_input_i6_ratio | isb_na | Verdict |
|---|---|---|---|---|---|---|
| 8/10 x4, 4/10 x2, 1/20 (25 nA) | ss_cold | 421.0 | 17.46 | 4.059 (missed) | 257.3 | MBR at 1 um width sources more than its ratio |
| 8/10 x4, 2/10, 2/80 (12.5 nA) | ss_cold | 424.7 | 18.40 | 3.942 | not read | met, least noise margin |
| 8/10 x4, 2/10, 0.5/20 (12.5 nA) | ss_cold | 413.6 | 23.66 (missed) | 4.305 (missed) | 217.6 (missed) | the 0.5 um MBR is far off its ratio |
| 8/10 x4, 8/10 x4, 2/20 (50 nA), as drawn | ss_cold | 424.1 | 14.92 | 3.961 | 276.1 | met |

The 2/80 um MBR does not fit a band row either, so the drawn set is the last one. It costs 50 nA
per buffer (100 nA per OTA, 1.2 uA for the ladder), about 4 uW at 3.3 V. Its figures over every
crossing are in the buffer_tb and outstage_tb tables of the runs at the crossings (Block
testbenches): headroom_mv 213.8 mV at ff_hot_low and 213.9 mV at ff, noise_uv 14.3 uV to 15.4 uV,
low_input_i6_ratio at most 3.961, every judged row met. The drawn OTA passes `signoff run
signoff/cenota_ota.toml` (LVS, rule deck, extraction) at 83,993 um2.

## Conclusion

Attempt 1 gives the best figure and meets every judged row of buffer_tb and outstage_tb at every
crossing; it is built, as drawn above. Its margin is about 14 mV, and the PSP floor of VDSAT bounds
this way at about 220 mV. If more is wanted, attempt 3 on top of it would add about 54 mV to VGS6,
once the outstage_tb operating point at ss_cold is made robust. Attempt 2 reaches 208.4 mV but
moves the array's b2 step beyond what the cutoff budget allows, and attempt 3 alone reaches
207.2 mV with a lost operating point in outstage_tb at ss_cold.
