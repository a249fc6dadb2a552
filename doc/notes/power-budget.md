# Power at the highest-current code

The power row was measured at code 3 with iref fed from a supply of its own, so that neither the
b2 current nor the reference current was counted. At the code the trim picks at tt (code 4) and at
code 7 the filter drew 76.1 uW from vdd and 3.4 uW from iref's supply, 79.5 uW against the
specification's 80 uW and the plan's budget of 72 uW.

## Fix

The power bench now sets code 7 (b2 set, the highest current) and adds the power of iref's supply
to that of vdd, printing the two parts apart (power_vdd_uw, power_iref_uw). The project row
power_budget holds the sum to 72 uW at tt. Four standing currents of the OTA were lowered, about
210 nA in all:

| Change | Saving per OTA | Why it holds |
|---|---|---|
| MSP at 0.94/80 um and MSN at 1.88/80 um, so Isb falls from 285 nA to about 250 nA (buffer_tb) | 76 nA | Isb follows the square of the stack current, so a 6% narrower stack is enough |
| limiter ML at 15 fingers instead of 16 | none | keeps M6 under 4 Isb with the input at vss at the lower Isb (3.89 at ss_cold) |
| MBR at 2/40 um (25 nA) feeding MBD at half width, so MB sinks twice MBD | 53 nA | MB and the floating pair keep their 50 nA |
| local pbias diode branch (MNP, MPB) at 1/20 and 2/20 um (50 nA instead of 100 nA) | 53 nA | the diode keeps the current density of a 2/10 unit at 100 nA, so every PMOS copy moves by under 0.5% |
| output-stage cascode bias (MBP, MBN) at half width, 13 nA | 26 nA | the cascode gates move by about 20 mV; outstage_tb headroom rises at tt, ss_cold and ff_hot_low |

The branch table of one OTA (benches/blocks/ota_tb.sp, `signoff sim benches/crossings.toml
ota_tb --corner tt`, schematic leaves with the bias block) went from 1,806.8 nA to 1,597.5 nA per
OTA at code 7, and its estimate of the filter's power from 79.5 uW to 71.2 uW. The ladder's power
bench at tt on the extracted OTA (`signoff sim signoff/cenota.toml power --corner tt`) gives
67.86 uW from vdd and 3.39 uW from iref's supply, 71.24 uW in all.

buffer_tb and outstage_tb meet every row at tt and at the four crossings with these sizes. The
buffer's HD3 at 200 mV a side (twice the budget's case, no limit) falls from about 80 dB to 37 dB
to 58 dB, because the limiter now caps the drive near 3.5 Isb, below the 1.2 uA that swing needs.
At the budget's 100 mV a side it stays at 78.6 dB or more at every crossing.

## Attempts

| Attempt | Change | Filter power | Result |
|---|---|---|---|
| 1 | MSP 0.85/80 um and MSN 1.7/80 um (Isb 198 nA), CMFB copies at 2:1 | 68.0 uW (ota_tb) | buffer_tb low_input_i6_ratio 4.07 at tt and 4.27 at ss_cold (at most 4), headroom 199.5 mV at ff_hot_low (at least 200); missed |
| 2 | CMFB correction copies at 2:1 (two fingers each), MBR and MBD as built, pbias branch at half | 71.4 uW (power bench, tt) | psrr_common_mode 23.4 mV at tt sample 2, three of ten samples over 20 mV (`signoff sim signoff/cenota.toml psrr --corner tt`), because the halved correction gain doubles the node error from the copies' mismatch; missed |
| 3 | follower bias halved (MK2 and MT3 removed), on top of MBR and the pbias branch | about 71.5 uW (from buffer_tb's supply current) | buffer_tb noise 21.1 uV at tt (at most 20); missed |
| 4 | the table above | 71.24 uW (power bench, tt) | built |

## Operating point

With attempt 2 drawn and extracted, and the pbias branch at a quarter (1/40 and 2/40 um), the
ladder's operating point at code 7 (tt) and at code 4 (tt, 70 C, 3.0 V) failed gmin and source
stepping, and ngspice's fallback transient of 10 us left every node common mode about 1.4 V low.
The schematic ladder with the same sizes converged, and reverting any one of the changes in the
extracted netlist made it converge, so no single device is at fault. signoff/cenota.toml now sets
the fallback transient to 3 ms (`optran 1 1 1 1u 3m 0` in the start-up file), long enough for every
common-mode loop to settle, and both cases then end within 9 mV of vcm. A fallback costs about
three times an operating point that converges, and the built sizes (pbias at half) converge
without it in every run above. The common-mode check in front of every measurement still guards
each figure.
