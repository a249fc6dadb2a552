# Logic pins

Every logic pin of the filter (en, code0, code1 and code2) is squared once in cenota_bias, and only
the squared signals reach the OTAs. The code pins used to drive the array switches directly, whose
sources sit near 0.86 V, so with a code pin at 1.2 V codes 0 to 3 all gave code 0's Gm (design
review case 5-3). No pin had a pull-down.

## Design

- en passes RIN and CIN (1 Mohm and 0.5 pF) into the Schmitt trigger, whose two inverters give
  en_out and enb. A third inverter (MLP, MLN) gives en_late, one inverter after enb.
- Each code pin drives an inverter of W/L 0.05 (PMOS 0.3/6 um) and 0.025 (NMOS 0.3/12 um), which
  puts its threshold near vdd/2. The second stage drives b0, b1 or b2 for all twelve OTAs. Its
  PMOS (0.3/1 um) takes its source from en_late, and MDS (0.3/5 um, gate enb) pulls b low, so b0 to
  b2 are low while en is low. Its NMOS (0.3/20 um) limits the crossing current.
- en has an always-on pull-down of three diode-connected 0.3/130 um NMOS in series.
- Each code pin has a 10 nA pull-down MPD (1/100 um) whose gate is the reference node ref. With en
  low ref is held at vss, so a disabled filter sinks nothing from code pins that the SoC keeps
  driven (7 fA at tt with a pin at vdd).

The new ports follow en: vdd vss iref en code0 code1 code2 en_out enb b0 b1 b2 ibias0 to ibias11.
spice/cenota.spice and the fixtures route the code pins through the bias block, and `signoff sim
signoff/cenota.toml sweep --corner tt` on commit 80fcb3d gives the same code table as before:
166.96, 189.4, 211.78, 234.31, 263.44, 299.0, 334.83 and 370.92 Hz.

## Pull-down of en

A pull-down of at most 20 nA at 3.6 V that still pulls hard at mid-rail needs a current source,
and en has no reference while the filter is off. We tried two passive forms:

- A stack of gates at vdd behaves like a current source, but it needs 0.3/7000 um for 20 nA at ff.
  In simulation its channel charge lifted the open pin to 10 V on the supply ramp, and a stack of
  ten 0.3/700 um devices stopped the transient with "timestep too small".
- Three diodes give 1.7 nA (ss) to 17 nA (ff) at vdd but almost nothing at 1.5 V. With the first
  trigger (0.5 pF of PMOS gate on en) the open pin followed the supply ramp to 1.7 V and stayed
  above the falling threshold for the whole run, so the filter enabled itself.

The three diodes stayed. The trigger now loads en with about 20 fF of gate and CIN holds 0.5 pF to
vss, so the open pin stays below 0.1 V on the ramp.

## Results

From `signoff sim signoff/cenota.toml thresholds --corner C` on commit 80fcb3d (bias block on the
schematic). The bench sweeps each pin with a triangle of 6.6 mV/us (tt), so the code pins show a
few tens of mV between rising and falling thresholds from the delay of their stages. The supply
current with a pin between its thresholds includes the block's own current with the pins at the
rails (last column).

| Corner | en rising, falling | code pins rising, falling | en pull-down | code pull-down | open_max_v | supply, en between | supply, code between | supply, pins at rails |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 1.880 V, 1.491 V | 1.538 V, 1.520 V | 6.78 nA | 10.39 nA | 15 nV | 3.21 uA | 3.11 uA | 1.39 uA |
| ss, 3.0 V, 0 C | 1.732 V, 1.342 V | 1.424 V, 1.405 V | 1.73 nA | 10.13 nA | 0.8 nV | 2.65 uA | 2.58 uA | 1.38 uA |
| ff, 3.6 V, 70 C | 2.029 V, 1.637 V | 1.641 V, 1.624 V | 17.09 nA | 10.74 nA | 0.7 uV | 3.70 uA | 4.11 uA | 1.40 uA |

The three code pins give the same figures. The rows logic_rise_threshold (at most 2.2 V),
logic_fall_threshold (at least 1.1 V), logic_open_low (at most 0.3 V) and logic_pulldown (at most
20 nA) are met at every corner. The highest rising threshold, en at ff, leaves 0.17 V.

The open outputs count from 0.1 ms, 90 us after the supplies reach vdd. With en high a code pin
floats up to 1.5 V to 1.6 V on the ramp, and its b reads high until 3 us after the supply is up,
when the reference that feeds its pull-down has come up. With every pin open, en stays below 76 mV
over the whole run and en_out below 50 mV, while b0 to b2 reach 0.43 V (ff) during the ramp with
the supply near 1 V. These come from the decks of the three runs above with the measurements added.

A signal from a 1.2 V core lies between the thresholds, so the SoC drives these pins through level
shifters.
