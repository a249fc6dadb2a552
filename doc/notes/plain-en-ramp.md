# Plain en ramp at ss

The enable and power benches gave each 10 us en edge as 21 points 0.5 us apart, because one
linear ramp had stopped the enable bench at ss (note Enable edge). With one plain ramp per edge,
`signoff sim signoff/cenota.toml enable --corner ss` on commit 03f7552 (extracted OTA, schematic
bias block) stops 2 us into the fall:

```
doAnalyses: TRAN:  Timestep too small; time = 0.040002, timestep = 2.5e-17: trouble with node "vdd"
```

The same bench with 1 us ramps stops 0.3 us into the fall (40.0003 ms). tt and ff run through
with 10 us ramps.

## Cause

The node stackp of the Schmitt trigger in cenota_bias, between MSP1 and MSP2, is left floating
while en is high. MSP1 and MSP2 are off, and MSPF, whose gate sits at trip (0 V), conducts only
while stackp is above its threshold. In the simulation the node rests at about 6 mV at ss, and
its only capacitance is the junctions and overlaps of three small devices.

When en falls, the gate capacitance of MSP1 and MSP2 pulls stackp below vss, by about a third of
the swing of en. Near en = 2.2 V MSP1 turns on and charges the node by 1.5 V in 0.44 us. On a
linear ramp ngspice has grown its step by then (the last two steps before the stop at 40 ms were
0.41 us and 0.83 us), the step that lands on this edge fails, and after the step is cut Newton
does not converge again. The stop therefore comes at en = 2.4 V on the 10 us ramp and at 2.25 V
on the 1 us ramp. "vdd" only names the first node in node order that fails the convergence test.

The trace below is from a scratch copy of the enable bench at ss in which the 10 us fall starts
at 2 ms, a case that runs through.

| en (V) | stackp (V) | trip (V) |
|---|---|---|
| 3.00 (en high) | 0.006 | 0.000 |
| 2.43 | -0.189 | -0.004 |
| 2.28 | -0.322 | -0.004 |
| 2.20 | 0.009 | -0.004 |
| 2.14 | 1.311 | -0.003 |
| 1.14 (trigger switches) | 2.795 | 1.58 |

stackn is the mirror node. While en is low it is held near 2.06 V by MSNF against the node shunt,
and a rising 10 us en moves it by only 0.2 V, so no rising ramp has stopped a run. On a 10 ns
edge both nodes are driven far past the rails (see Effect on the edge bench).

## Runs

Every run below is plain ngspice 45 on a scratch copy of the enable deck that signoff wrote at ss
on commit 03f7552 (extracted OTA, schematic bias block), with one change each. The fall starts at
the time given and the transient ends 0.1 ms later, with the bench's 20 us maximum step.

| Change | en edge | Result |
|---|---|---|
| none | 10 us fall at 40 ms | stops at 40.002 ms |
| none | 10 us fall at 1.0, 1.3, 1.7, 2.0, 2.3, 2.9 and 3.7 ms | runs through |
| itl4=100 | 10 us fall at 40 ms | stops at 40.002 ms |
| trtol=1 | 10 us fall at 40 ms | runs through |
| none | 1 us fall at 1.0, 1.3, 1.7, 2.3, 2.9 and 3.7 ms | stops 0.25 us into the fall at 1.0, 2.3, 2.9 and 3.7 ms |
| none | 1 us rise from en low at 1.0, 2.3, 2.9 and 3.7 ms | runs through |
| 100 fF from trip to vss | 1 us fall at 1.0, 2.3, 2.9 and 3.7 ms | stops at 2.3, 2.9 and 3.7 ms |
| 100 fF from stackp to vdd | 1 us fall at 1.0, 2.3, 2.9 and 3.7 ms | runs through |
| cap_cmim 8 x 8 um from stackp to vdd and from stackn to vss | 1 us and 10 us fall at 1.0, 1.3, 1.7, 2.3, 2.9 and 3.7 ms | runs through |
| MOS capacitors CSP and CSN (below) | 1 us fall at 1.0, 1.3, 1.7, 2.3, 2.9 and 3.7 ms, 10 us fall at 40 ms | runs through |

Whether a 10 us ramp stops depends on the step history that leads into it, so the single failing
case at 40 ms proves little on its own. A 1 us ramp stops in four of six cases, and capacitance on
stackp clears all of them, while the same capacitance on trip does not. The regenerative loop of
the trigger is therefore not the cause. More Newton iterations do not help, and a tighter
truncation error (trtol=1) or the 21 breakpoints avoid the stop only by keeping the step short.

## Fix

Each inner node of the trigger gets a MOS capacitor of 5/5 um:

- CSP, an sg13_hv_pmos with its gate on stackp and drain, source and bulk on vdd. It gives about
  110 fF while stackp is near vss (en high) and about 45 fF near vdd.
- CSN, an sg13_hv_nmos with its gate on stackn and drain, source and bulk on vss. It gives about
  108 fF while stackn is near 2 V (en low) and about 36 fF near vss.

The values are the small-signal gate capacitance at ss and 0 C from a scratch AC deck. With them
the fall at 2 ms takes stackp only to -1.4 mV (-322 mV before), and the node takes 1.37 us
from its lowest point to 1.2 V (0.44 us before). trip crosses vdd/2 at en = 1.134 V falling and
1.959 V rising, against 1.139 V and 1.958 V before.

A cap_cmim of 8 x 8 um on each node cures the transient as well, but with the node shunts off
(the bias block testbench, rshunt=1e30) the operating point at ss then fails gmin and source
stepping. The transient fallback leaves the trigger disabled (ibias_na = 4e-6 against 100.93
without the capacitors). The MOS capacitors have no internal node and leave that operating point
as it was.

The enable and power benches now drive en with one plain ramp per edge. They keep the sparse
solver and their lengths of 82 ms and 24 ms.

## Results

From `signoff sim signoff/cenota.toml BENCH --corner C` on commit 03f7552 with CSP and CSN added
to the bias block's netlist (extracted OTA, schematic bias block), with the wall time of one
core:

| Corner | settle_ms | amplitude_change_pct | disabled_cm_mv | Wall time |
|---|---|---|---|---|
| tt | 0.162 | 0.00026 | 58.3 | 294 s |
| ss | 0.162 | 0.000021 | 50.5 | 302 s |
| ff | 0.147 | 0.000056 | 68.3 | 247 s |

| Corner | power_uw | idd_off_na | Wall time |
|---|---|---|---|
| tt | 71.25 | 11.26 | 176 s |
| ss | 63.38 | 10.16 | 203 s |
| ff | 79.78 | 15.75 | 156 s |

These runs went three at a time on a machine shared with other work, so their wall times are
high. The enable bench at ss alone took 229 s, and the same bench with the former 21 points an
edge took 230 s on the same circuit, with the same figures.

Scratch copies of the enable bench at ss with the same circuit, in which only the edges change:

| Edges | settle_ms | amplitude_change_pct | disabled_cm_mv | Wall time |
|---|---|---|---|---|
| 1 us ramps | 0.155 | 0.000039 | 50.3 | 281 s |
| 10 ns edges | 0.154 | 0.00016 | 50.2 | 274 s |

`signoff sim benches/crossings.toml bias_tb --corner C` gives the same figures with and without
the capacitors (tt: ibias_na = 101.46, startup_us = 7.88; ss: ibias_na = 100.93, startup_us =
8.89).

## Effect on the edge bench

The edge bench now judges every node of the bias block as well. At ss with a 10 ns edge, without
the capacitors, stackp goes 9.93 V below vss when en falls and stackn 6.50 V above vdd when en
rises (`signoff sim signoff/cenota.toml edge --corner ss`, commit 03f7552, codes 3 and 7 alike).
With CSP and CSN the worst nodes are stackp at 1.43 V above vdd and 1.10 V below vss, trip at
1.25 V above vdd and stackn at 1.06 V below vss, still beyond the row's 300 mV. These are the
kit's quasi-static model on a 10 ns edge, and they are left to the edge bench. With 10 us edges
the capacitors change nothing there (643.7 mV at xota.xout_dn, below vss, with and without).
