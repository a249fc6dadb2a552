# Runs at the crossings

CENOTA is signed off at three locked corners: tt (3.3 V, 27 C), ss (3.0 V, 0 C, wcs passives) and
ff (3.6 V, 70 C, bcs passives). The ranges of 3.0 V to 3.6 V and 0 C to 70 C also allow corners
that none of these reaches: slow transistors cold, fast transistors hot at the low supply, and
passives skewed against the transistors. Every block testbench and the ladder's start-up,
enable and common-mode loop benches were run once at each of these crossings, outside CI, with the
configuration benches/crossings.toml. Every figure below comes from runs on the circuit of commit
0fb43aa (the drawn OTA of commit 9314f91 and its extraction), unless its table names a later
commit with the same circuit.

These runs were not made again on the circuit of the fourth review (design review findings,
Fourth review), which lowered four standing currents of the OTA, squared en in the bias block
and holds the array midpoints with en low. Of that circuit, only buffer_tb and outstage_tb were
run at tt and the four crossings, and met every row (design note Power at the highest-current
code); the figures below are of the earlier circuit.

## Corners

| Corner | Transistors | Supply | Temperature | Passives (res, cap, hbt) | Runs |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | block testbenches |
| ss_cold | ss | 3.0 V | 0 C | wcs | every bench |
| ff_hot_low | ff | 3.0 V | 70 C | bcs | every bench |
| ss_bcs | ss | 3.3 V | 27 C | bcs | every bench |
| ff_wcs | ff | 3.3 V | 27 C | wcs | every bench |
| ss | ss | 3.0 V | 0 C | wcs | start-up with a 1 ms ramp |
| ff | ff | 3.6 V | 70 C | bcs | start-up with a 1 ms ramp |

The ss corner is the locked one and equals ss_cold. A run is one command, for example
`signoff sim benches/crossings.toml startup --corner ss_cold`, and `make crossings` runs them all.

## Set-up

- The ladder benches simulate the same netlists as CI: the drawn OTA as extracted with its fingers
  merged (build/extracted/cenota_ota_merged.spice) and the schematic of cenota_bias, with the
  [spice] options of signoff/cenota.toml.
- The block testbenches simulate the schematic leaves in build/xschem. signoff gives them the
  corner's models, temperature and vdd. Each testbench still steps the supply to 3.0 V and 3.6 V
  for its own supply figures, and array_tb returns to the corner's temperature after its 0, 27 and
  70 C points.
- The header also brings the ladder's 1 Tohm node shunts and KLU. Every block testbench uses the
  sparse solver, because KLU breaks .noise. buffer_tb, outstage_tb and bias_tb switch the shunts
  off (rshunt=1e30), because they would set the output resistance and the en-low current. array_tb
  and cmfb_tb keep them: without them array_tb at ss_bcs started two operating points from a
  transient (hd3_db read 16.3 dB and noise_ratio 0.0006), and cmfb_tb at ss_cold lost its operating
  point from the recovery sweep on.
- At tt the testbenches give the figures of the plain ngspice runs of `make blocks` within 0.15%.
  The exceptions are currents under 3.5 nA in array_tb and cmfb_tb, which the shunts move by at
  most 0.08 nA (imid_na reads 2.12 nA against 2.05 nA).
- The start-up ramp is the parameter ramp of benches/startup.sp (10 us unless a row sets it). At
  tt, signoff/cenota.toml gives 0.3275 ms with the committed deck and with the parameterised one
  (0.327468 ms and 0.327475 ms).

Each judged row takes its limit from the specification, a project row of signoff/cenota.toml, a
budget of the plan (CENOTA architecture, Budgets) or design review DR-2, and its about text names
the source. A figure without a budget is printed by a stretch row and judged by none. Four limits
are derived from a budget rather than read from it:

- headroom_mv of at least 200 mV is applied at every corner, although the budget names ss, 0 C,
  3.0 V.
- The buffer output resistance may be 2% of the 331 kohm code 7 array, 6.62 kohm.
- Each OTA output resistance must reach 10 Gohm, because the 2.5 Gohm of node 1 is shared by four
  OTA outputs.
- ibias takes the +-20% window of Isb (80 nA to 120 nA), because Isb is a fixed multiple of ibias.

## Block testbenches

A judged figure that misses its limit is marked (missed). The last column counts the judged rows
that were met. The buffer_tb and outstage_tb tables come from runs on the leaves in which MB has a
bias of its own (below, Buffer headroom at ff and 70 C), a later circuit than commit 0fb43aa.

| Run | Netlist | Corner | isb_na | isb_3v0_na | isb_3v6_na | headroom_mv | peaking_db | rout_kohm | noise_uv | low_input_i6_ratio | bw_khz | hd3_db | Judged rows |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | 240 to 360 | 240 to 360 | 240 to 360 | at least 200 | at most 1 | at most 6.62 | at most 20 | at most 4 | | | |
| `signoff sim benches/crossings.toml buffer_tb --corner tt` | leaves | tt | 282.4 | 281.5 | 283.1 | 335.5 | 0 | 0.2138 | 14.86 | 3.813 | 196.7 | 80.25 | 8 of 8 |
| `signoff sim benches/crossings.toml buffer_tb --corner ss_cold` | leaves | ss_cold | 276.1 | 276.1 | 277.9 | 424.1 | 0 | 0.1894 | 14.92 | 3.961 | 238.8 | 80.06 | 8 of 8 |
| `signoff sim benches/crossings.toml buffer_tb --corner ff_hot_low` | leaves | ff_hot_low | 288.2 | 288.2 | 289.5 | 213.8 | 0.000001 | 0.2686 | 15.13 | 3.581 | 130.3 | 82.42 | 8 of 8 |
| `signoff sim benches/crossings.toml buffer_tb --corner ss_bcs` | leaves | ss_bcs | 281 | 280.2 | 281.8 | 379.1 | 0 | 0.2154 | 15.38 | 3.825 | 198.9 | 79.89 | 8 of 8 |
| `signoff sim benches/crossings.toml buffer_tb --corner ff_wcs` | leaves | ff_wcs | 283.7 | 282.9 | 284.5 | 289.6 | 0 | 0.2121 | 14.34 | 3.799 | 194.7 | 80.57 | 8 of 8 |

| Run | Netlist | Corner | rout_p_gohm | rout_n_gohm | noise_uv | headroom_mv | gm_ns | iq_na | imbalance_p_na | isupply_na | Judged rows |
|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | at least 10 | at least 10 | at most 55 | at least 200 | | | | | |
| `signoff sim benches/crossings.toml outstage_tb --corner tt` | leaves | tt | 1.03e+05 | 1.03e+05 | 46.86 | 503 | 16.4 | 2.819 | 0.01014 | 1174 | 4 of 4 |
| `signoff sim benches/crossings.toml outstage_tb --corner ss_cold` | leaves | ss_cold | 9.27e+04 | 9.27e+04 | 48.72 | 285.7 | 16.21 | 2.759 | 0.02081 | 1158 | 4 of 4 |
| `signoff sim benches/crossings.toml outstage_tb --corner ff_hot_low` | leaves | ff_hot_low | 1.89e+04 | 1.89e+04 | 45.21 | 432.4 | 16.37 | 2.877 | -0.0003134 | 1187 | 4 of 4 |
| `signoff sim benches/crossings.toml outstage_tb --corner ss_bcs` | leaves | ss_bcs | 9.96e+04 | 9.96e+04 | 48.03 | 451 | 16.27 | 2.807 | 0.01412 | 1171 | 4 of 4 |
| `signoff sim benches/crossings.toml outstage_tb --corner ff_wcs` | leaves | ff_wcs | 1.06e+05 | 1.06e+05 | 45.7 | 554.6 | 16.53 | 2.831 | 0.00607 | 1178 | 4 of 4 |

| Run | Netlist | Corner | span | step_max_pct | step_min_pct | vov_code3_mv | vov_code4_mv | op_failures | r_code3_kohm | imid_na | hd3_db | temp_exponent | Judged rows |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | 2.0 to 2.45 | at most 18 | at least 5 | at least 400 | at least 400 | 0 | | | | | |
| `signoff sim benches/crossings.toml array_tb --corner tt` | leaves | tt | 2.201 | 13.32 | 10.52 | 481.1 | 677.7 | 0 | 522.5 | 2.124 | 39.26 | 0.5013 | 6 of 6 |
| `signoff sim benches/crossings.toml array_tb --corner ss_cold` | leaves | ss_cold | 2.208 | 13.32 | 10.52 | 476.6 | 667.3 | 0 | 514.8 | 1.504 | 38.85 | 0.4981 | 6 of 6 |
| `signoff sim benches/crossings.toml array_tb --corner ff_hot_low` | leaves | ff_hot_low | 2.194 | 13.32 | 10.52 | 496.4 | 705.4 | 0 | 547.5 | 2.665 | 40.1 | 0.501 | 6 of 6 |
| `signoff sim benches/crossings.toml array_tb --corner ss_bcs` | leaves | ss_bcs | 2.193 | 13.32 | 10.52 | 494.9 | 699 | 0 | 536 | 1.847 | 39.72 | 0.4993 | 6 of 6 |
| `signoff sim benches/crossings.toml array_tb --corner ff_wcs` | leaves | ff_wcs | 2.212 | 13.32 | 10.52 | 467 | 655.8 | 0 | 508.6 | 2.608 | 38.77 | 0.5021 | 6 of 6 |

No figure of cmfb_tb has a budget, so none is judged.

| Run | Netlist | Corner | gm_us | icp_hi_na | icp_lo_na | gm_d100_us | ils_low_na | ils_high_na | ils_off_na | f3_khz | istby_na |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `signoff sim benches/crossings.toml cmfb_tb --corner tt` | leaves | tt | 1.347 | 165.2 | -164.8 | 1.009 | 205.1 | -208.5 | 0.1477 | 74.89 | 299.5 |
| `signoff sim benches/crossings.toml cmfb_tb --corner ss_cold` | leaves | ss_cold | 1.361 | 165.9 | -165.1 | 1.009 | 204.1 | -207.2 | 0.1409 | 78.38 | 295.9 |
| `signoff sim benches/crossings.toml cmfb_tb --corner ff_hot_low` | leaves | ff_hot_low | 1.286 | 160.9 | -160.3 | 0.9916 | 204.7 | -207.2 | 0.115 | 69.21 | 303.3 |
| `signoff sim benches/crossings.toml cmfb_tb --corner ss_bcs` | leaves | ss_bcs | 1.313 | 162.7 | -162.2 | 0.9986 | 204.7 | -208.2 | 0.1213 | 74.92 | 298.5 |
| `signoff sim benches/crossings.toml cmfb_tb --corner ff_wcs` | leaves | ff_wcs | 1.382 | 167.8 | -167.5 | 1.02 | 205.6 | -208.8 | 0.1803 | 74.79 | 300.6 |

| Run | Netlist | Corner | ibias_na | ibias_min_na | ibias_max_na | ibias_3v0_na | ibias_3v6_na | idd_on_ua | idd_off_na | startup_us | Judged rows |
|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | 80 to 120 | at least 80 | at most 120 | 80 to 120 | 80 to 120 | | | | |
| `signoff sim benches/crossings.toml bias_tb --corner tt` | cenota_bias schematic | tt | 101.5 | 101.5 | 101.5 | 101.1 | 101.9 | 1.344 | 0.002738 | 7.883 | 5 of 5 |
| `signoff sim benches/crossings.toml bias_tb --corner ss_cold` | cenota_bias schematic | ss_cold | 100.9 | 100.9 | 100.9 | 100.9 | 101.7 | 1.337 | 3.343e-05 | 8.889 | 5 of 5 |
| `signoff sim benches/crossings.toml bias_tb --corner ff_hot_low` | cenota_bias schematic | ff_hot_low | 101.3 | 101.3 | 101.3 | 101.3 | 102.2 | 1.342 | 0.06095 | 6.068 | 5 of 5 |
| `signoff sim benches/crossings.toml bias_tb --corner ss_bcs` | cenota_bias schematic | ss_bcs | 101.2 | 101.2 | 101.2 | 100.9 | 101.6 | 1.341 | 0.0001177 | 8.245 | 5 of 5 |
| `signoff sim benches/crossings.toml bias_tb --corner ff_wcs` | cenota_bias schematic | ff_wcs | 101.7 | 101.7 | 101.7 | 101.4 | 102.2 | 1.347 | 0.0425 | 7.451 | 5 of 5 |

## Ladder benches

The start-up bench settles at every crossing, in 0.33 ms to 0.35 ms with the 10 us ramp and in
1.22 ms to 1.24 ms (0.22 ms to 0.24 ms after the ramp ends) with the 1 ms ramp. Each run took
under two minutes on one core. On the schematic of the earlier ladder the start-up at ss had
stopped with "timestep too small" (design note Start-up transient at ss); on the extracted OTA it settles.

| Run | Netlist | Corner | Ramp | settle_ms | worst_end_cm_mv | Wall time | Verdict |
|---|---|---|---|---|---|---|---|
| limit | | | | at most 5 | | | |
| `signoff sim benches/crossings.toml startup --corner ss_cold` | extracted OTA, schematic bias | ss_cold | 10 us | 0.3458 | 3.647 | 97 s | met |
| `signoff sim benches/crossings.toml startup --corner ff_hot_low` | extracted OTA, schematic bias | ff_hot_low | 10 us | 0.3264 | 1.420 | 95 s | met |
| `signoff sim benches/crossings.toml startup --corner ss_bcs` | extracted OTA, schematic bias | ss_bcs | 10 us | 0.3271 | 3.184 | 96 s | met |
| `signoff sim benches/crossings.toml startup --corner ff_wcs` | extracted OTA, schematic bias | ff_wcs | 10 us | 0.3274 | 2.291 | 92 s | met |
| `signoff sim benches/crossings.toml startup_slow --corner ss` | extracted OTA, schematic bias | ss | 1 ms | 1.235 | 3.647 | 87 s | met |
| `signoff sim benches/crossings.toml startup_slow --corner ff` | extracted OTA, schematic bias | ff | 1 ms | 1.218 | 2.071 | 85 s | met |

Each cmloop run covers the eight codes. The phase margin is the worse of nodes 1 and 5, and the
loop gain combines a voltage and a current injection at the sense inputs (benches/cmloop.sp).
These runs were made on commit 200f2dd, whose circuit and extraction equal those of the runs
above.

| Run | Netlist | Corner | pm_deg, worst code | Node 1 unity gain | Node 5 unity gain | cm_err_mv, worst code | Verdict |
|---|---|---|---|---|---|---|---|
| limit | | | at least 55 | | | at most 20 | |
| `signoff sim benches/crossings.toml cmloop --corner ss_cold` | extracted OTA | ss_cold | 82.87 (node 1) | 3.49 kHz | 1.95 kHz | 3.884 | both met |
| `signoff sim benches/crossings.toml cmloop --corner ff_hot_low` | extracted OTA | ff_hot_low | 81.91 (node 1) | 3.58 kHz | 2.02 kHz | 1.953 | both met |
| `signoff sim benches/crossings.toml cmloop --corner ss_bcs` | extracted OTA | ss_bcs | 82.17 (node 1) | 3.73 kHz | 2.09 kHz | 3.391 | both met |
| `signoff sim benches/crossings.toml cmloop --corner ff_wcs` | extracted OTA | ff_wcs | 82.59 (node 1) | 3.59 kHz | 2.01 kHz | 2.495 | both met |

The margins hardly move with the code (81.91 deg to 81.92 deg at ff_hot_low). The first cmloop
runs, with a voltage injection alone, found no unity crossing of node 1 at ff_hot_low and ss_bcs
and gave 153 deg and 108.7 deg elsewhere: the sense inputs of four OTAs load node 1 about as much
as its own 1 pF of common-mode capacitance, which set a floor near 0 dB under the measured gain.
The bench now measures the loop with both injections.

The enable bench holds en low for 2 ms during a 50 Hz tone of 100 mVpp at code 3. These runs were
made on commit d706312, whose circuit and extraction equal those of the runs above.

| Run | Netlist | Corner | settle_ms | amplitude_change_pct | disabled_cm_mv | Verdict |
|---|---|---|---|---|---|---|
| limit | | | at most 5 | at most 1 | | |
| `signoff sim benches/crossings.toml enable --corner ss_cold` | extracted OTA, schematic bias | ss_cold | 0.0993 | 0.000093 | 43.1 | both met |
| `signoff sim benches/crossings.toml enable --corner ff_hot_low` | extracted OTA, schematic bias | ff_hot_low | 0.0826 | 0.00012 | 50.7 | both met |
| `signoff sim benches/crossings.toml enable --corner ss_bcs` | extracted OTA, schematic bias | ss_bcs | 0.0972 | 0.00027 | 48.8 | both met |
| `signoff sim benches/crossings.toml enable --corner ff_wcs` | extracted OTA, schematic bias | ff_wcs | 0.0870 | 0.00017 | 47.2 | both met |

## Misses and runs without a figure

**Buffer headroom at ff and 70 C.** On commit 0fb43aa buffer_tb gave 148.4 mV at ff_hot_low
against the 200 mV budget, and 149.0 mV at the locked ff corner (3.6 V). The device was XMB, the
nbias sink on the gate node gn of M6, whose drain sits at the VGS of M6, 0.337 V at ff and 70 C,
against a VDSAT of 0.189 V. MB now runs at a sixteenth of its old current density from a diode of
its own, MBD, fed by MBR, a 2/20 um copy of MT1 to MT3 on pbias. buffer_tb gives 213.8 mV at
ff_hot_low and 213.9 mV at ff, and every judged row of buffer_tb and outstage_tb is met at every
crossing (tables above). The cause, the three recorded attempts and the sizes as drawn are in the
design note Buffer headroom at ff and 70 C.

**Array linearity.** hd3_db of array_tb stays at 38.8 dB to 40.1 dB over the crossings, for
200 mV peak across the array. It is not judged, because no budget is stated at that amplitude.
