# Enable edge

When en falls, every OTA holds its gates at their off rails (see the note on the disabled state).
The holds must not push any internal node more than 0.3 V beyond either rail, with a 10 ns or a
10 us en edge, so that no junction to the substrate is forward biased. The project row
enable_excursion checks this at tt, ss and ff, at code 3 (b2 low) and code 7 (b2 high).

## Failing case

With the holds as first built, the array midpoint fell to -0.70 V to -0.88 V and the b2 switch
node sw2 to -0.50 V to -0.56 V at code 3. The b0 and b1 midpoints followed the array midpoint.

| Corner | code 3, 10 ns | code 3, 10 us | code 7, 10 ns | code 7, 10 us |
|---|---|---|---|---|
| tt | 749.8 mV | 705.5 mV | 843.0 mV | 751.1 mV |
| ss | 793.0 mV | 759.1 mV | 879.0 mV | 801.6 mV |
| ff | 690.4 mV | 628.4 mV | 790.0 mV | 678.3 mV |

These are excursion_mv from `signoff sim signoff/cenota.toml edge --corner C --at code=3,7 --at
edge=10e-9,10e-6` on the extracted OTA and the bias block's schematic, with the circuit of commit
1a68981 and the edge bench added.

## Cause

There were two causes:

- The PMOS holds switched from en near 2.6 V, while the NMOS holds switched only after the bias
  block's 1/1 inverter crossed near 1.2 V. On a 10 us edge both polarities were therefore several
  microseconds apart.
- The array channels act as source followers for the midpoints. The 1/1 hold on the array gate
  pulls its 5.3 pF down in about 20 ns. The charge that leaves the channels reaches mid, mid0a,
  mid0b, mid1a and mid1b, and the only thing that can supply them is the channel itself. Each
  midpoint therefore follows the gate down at one VGS below it, and it ends at about -VGS when
  the gate reaches vss, until its junction clamps it.

A slower gate does not fix the second cause, because the VGS needed to carry the coupled current
falls by only about 0.1 V per decade of current. Scratch runs on the schematic OTA confirmed
this (ngspice on copies of the edge deck with the hold lines edited, tt, code 3, 10 us edge,
en not yet squared, on commit 1a68981):

| Hold change | Worst node | excursion_mv |
|---|---|---|
| MOVG and MOIB at 1/40 um | mid at -0.455 V | 477 |
| MOVG at 1/80, 1/160 and 1/320 um, MOIB at 1/40 um | mid | 427, 379, 312 |
| array gate held to mid, mid held to vss by a 1/40 um device | mid0a at -0.489 V | 495 |
| 1/1 um holds from mid, mid0a, mid0b, mid1a and mid1b to vss | mid at -0.126 V | 126 |
| the same, with MOIB at 1/40 um | sw2 at 2.11 V | 323 |

Tying the gate to the midpoint saves mid, but the b0 and b1 midpoints are still left on their own
channels. A long MOIB keeps the b2 mirror gates up while sw2 is isolated, and sw2 is then pushed
above vdd.

## Fix

- The bias block squares en once with a six-transistor Schmitt trigger. Two inverters after it
  give en_out and enb, so both polarities come from one edge about one inverter delay apart.
  en_out and enb feed every OTA and the bias block's own holds. cenota_bias gains the port
  en_out after en.
- Each channel midpoint of the array (mid, mid0a, mid0b, mid1a, mid1b) has a 1/1 um NMOS hold to
  vss from enb (MOMID, MOM0A, MOM0B, MOM1A, MOM1B). The holds sink the channel charge while
  MOVG pulls the gate down, so no midpoint can follow the gate below vss. MOVG and MOIB keep
  their 1/1 um size. With the squared edge, MOVG at 1/10 um lowered the worst excursion at ff,
  code 7, 10 ns only from 195 mV to 150 mV (scratch runs on the schematic OTA), so it was not
  drawn.

The trigger's devices and the reason for each size:

| Device | W/L (um) | Reason |
|---|---|---|
| MSN1, MSN2 | 1/20 | long stack holds the crossing current near 3 uA on a 10 us en |
| MSP1, MSP2 | 3/20 | three times wide, so both thresholds sit about vdd/2 |
| MSNF, MSPF | 1/40 | weak feedback gives about 0.4 V of hysteresis |
| MEP, MEN, MBP, MBN | 2/1, 1/1 | switch the holds of twelve OTAs in tens of ns |

In a transient of the trigger alone with 1 pF on each output (scratch deck, schematic), en crossed
1.95 V and 1.14 V at ss, 2.10 V and 1.28 V at tt, and 2.27 V and 1.42 V at ff when the outputs
switched. These are transient figures, delayed by the trigger's own switching on a fast edge, and
they overstate the hysteresis. With a slow triangle on en and the bias block alone, the static
thresholds of this trigger were 1.74 V and 1.35 V at ss, 1.88 V and 1.49 V at tt, and 2.02 V and
1.63 V at ff, a hysteresis of about 0.39 V. The trigger has since been drawn again with short
channels, and its static thresholds, measured by the threshold bench, are in the design note Logic
pins. The peak crossing current on a 10 us en is 2.6 uA, 3.5 uA and 4.1 uA, about 4 pC to 9 pC an
edge. At static en the trigger draws only leakage. `signoff sim benches/crossings.toml bias_tb
--corner tt` on the working tree of commit 6963bc6 gives ibias_na = 101.46, idd_on_ua = 1.344,
idd_off_na = 0.0033 and startup_us = 7.88.

The holds are drawn in the free part of the array's upper row, beside MOVG. Each drain reaches
its bus on its own Metal3 rail, and the gates share MOVG's enb line. `signoff run
signoff/cenota_ota.toml` passes DRC, LVS, gm_span and the layout fault, with cenota_ota.area_um2
= 83993 (unchanged), and `$PYTHON_EXE layout/rule_check.py build/layout/cenota_ota.gds
cenota_ota` passes, both on commit 6963bc6.

## Results

The edge bench (benches/edge.sp) runs one OTA with the bias block on the OTA fixture and holds no
ladder operating point. en falls at 100 us and rises at 1.1 ms, over the deck's parameter edge.
excursion_mv from `signoff sim signoff/cenota.toml edge --corner C` on commit 6963bc6, on the
extracted OTA and the bias block's schematic:

| Corner | code 3, 10 ns | code 3, 10 us | code 7, 10 ns | code 7, 10 us |
|---|---|---|---|---|
| tt | 164.9 mV | 167.2 mV | 182.7 mV | 184.5 mV |
| ss | 156.9 mV | 158.7 mV | 167.3 mV | 168.7 mV |
| ff | 166.0 mV | 169.3 mV | 191.4 mV | 193.8 mV |

The worst node is always mid, at -0.194 V at ff, code 7. sw2 stays within -0.077 V and 0.476 V.
The 10 ns and 10 us edges now give nearly the same figures, because the trigger switches the
holds on its own edge.

## Enable bench

The enable bench's disabled_cm_mv is now the worst of the five nodes, not node 1 alone. With the
squared edge, one 10 us PWL ramp was run in place of the 21 breakpoints. From `signoff sim
signoff/cenota.toml enable --corner C` on the working tree of commit 6963bc6 with the single
ramp:

| Corner | settle_ms | amplitude_change_pct | disabled_cm_mv |
|---|---|---|---|
| tt | 0.089 | 0.00021 | 58.9 (node 1: 52.2) |
| ss | stopped | stopped | stopped |
| ff | 0.077 | 0.00010 | 68.0 (node 1: 61.4) |

At ss the transient stopped with "timestep too small, trouble with node vdd" at 40.002 ms, 2 us
into the fall. The bench therefore kept its 21 breakpoints, and the power bench its own, until
the cause was found in the trigger (design note Plain en ramp at ss).

With the 21 breakpoints, from `signoff sim signoff/cenota.toml enable --corner C` on commit
6963bc6, on the extracted OTA and the bias block's schematic:

| Corner | settle_ms | amplitude_change_pct | disabled_cm_mv |
|---|---|---|---|
| tt | 0.089 | 0.00014 | 58.9 (node 1: 52.2) |
| ss | 0.098 | 0.00017 | 51.9 (node 1: 45.5) |
| ff | 0.077 | 0.000027 | 67.9 (node 1: 61.4) |
