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

The trigger was drawn again for the edge and the logic pins (design notes Logic pins and
Reference switch and the bias block's nets on an en edge), and the new one removes the cause:

- MSP1 and MSP2 are now 0.45/3 um instead of 3/20 um, with the same W/L, so the gate charge that
  a falling en puts on stackp is about 44 times smaller.
- MCAP, a 2/2 um PMOS from stackp to vdd (about 18 fF), holds the node.
- en reaches the trigger through RIN and CIN (1 Mohm and 0.5 pF), so that no edge at the pin
  reaches the trigger faster than about 1 us.

The enable and power benches drive en with one plain ramp per edge. They keep the sparse solver
and their lengths of 82 ms and 24 ms.

## The rising edge

The first whole CI run with the redrawn trigger (commit 060c023) stopped the enable bench at tt
with "timestep too small, trouble with node vdd" at 42.0054 ms, 5.4 us into the rising ramp. It is
the mirror case of the falling one. With en low, stackn (between MSN1 and MSN2) is held only by
MSNF near vdd less a threshold, with a few fF of its own. As en rises, MSN1 turns on and pulls
stackn down from 2.3 V to 1.06 V in the last steps before the stop (a copy of the CI deck with the
trigger's nodes saved), while trip has not yet moved. Copies of the CI deck at tt with one change
each (plain ngspice, commit 060c023):

| Change | Result |
|---|---|
| none | stops at 42.0054 ms |
| a 2/2 um NMOS (about 18 fF) from stackn to vss, the size of MCAP | stops at 42.0052 ms |
| the en pull-down stack removed | stops at 42.0055 ms |
| RIN as an ideal 1 Mohm in place of rhigh | stops at 42.0049 ms |
| trtol=1 | runs through |
| a 5/5 um NMOS (about 110 fF) from stackn to vss | runs through, settle_ms = 0.163 |

MCAPN, the 5/5 um NMOS, is now in the bias block.

## Results

On commit 54f5c20 (extracted OTA, schematic bias block, before MCAPN), `signoff sim
signoff/cenota.toml enable --corner ss` runs through with one 10 us ramp an edge: settle_ms =
0.170, amplitude_change_pct = 0.000028, disabled_cm_mv = 54.2. The same deck at ss with only the
edge changed (plain ngspice on scratch copies, the tone at 50 Hz, the transient ending 0.1 ms
after the edge starts):

| Edge | Start times | Result |
|---|---|---|
| 1 us fall | 1.0, 2.3, 2.9, 3.7 ms | runs through at every start |
| 10 us fall | 1.0, 2.3, 2.9, 3.7 ms | runs through at every start |
| 10 ns fall | 1.0, 2.3, 2.9, 3.7 ms | runs through at every start |
| 1 us rise, from en low | 1.0, 2.3, 2.9, 3.7 ms | runs through at every start |

On the earlier trigger the 1 us falls at 1.0, 2.3, 2.9 and 3.7 ms had all stopped 0.25 us into
the fall. The figures of the CI run are in the README.

## First fix tried

Before the trigger was drawn again, MOS capacitors of 5/5 um on both inner nodes of the earlier
trigger (CSP, a PMOS from stackp to vdd, about 110 fF, and CSN, an NMOS from stackn to vss) were
tried on copies of the bias block's netlist of commit 03f7552. They carried every plain ramp
through:

| Bench at ss | settle_ms | amplitude_change_pct | disabled_cm_mv |
|---|---|---|---|
| enable, 10 us ramps | 0.162 | 0.000021 | 50.5 |
| enable, 1 us ramps | 0.155 | 0.000039 | 50.3 |
| enable, 10 ns edges | 0.154 | 0.00016 | 50.2 |

A cap_cmim of 8 x 8 um on each node cured the transient as well, but with the node shunts off
(the bias block testbench, rshunt=1e30) the operating point at ss then failed gmin and source
stepping and the transient fallback left the trigger disabled. With a 10 ns edge at ss the
earlier trigger's inner nodes still went 1.06 V to 1.43 V past the rails with CSP and CSN, so the
trigger was redrawn instead.
