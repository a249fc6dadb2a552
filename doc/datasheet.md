# CENOTA datasheet

CENOTA is a fully differential fifth-order Butterworth low-pass filter for the ECG channel of a
wearable SoC on IHP SG13G2. It sits between the preamplifier and the ADC driver, removes noise and
aliases above its 250 Hz cutoff, and takes the cutoff from a static 3-bit code, so that one code
chosen at test absorbs the process spread. It runs on sg13_hv devices from 3.0 V to 3.6 V and
0 C to 70 C and draws about 71 uW at its highest-current code, the reference current counted.

The filter is a leapfrog OTA-C ladder of twelve identical programmable OTAs, five floating
cap_cmim integrating capacitors and a bias block that gives each OTA its own copy of a 1 uA
reference. Each OTA is the transconductor of Mahmoud, Bamakhramah and Al-Tunaiji (Low-Noise
Low-Pass Filter for ECG Portable Detection Systems with Digitally Programmable Range): two class-AB
buffers copy the inputs onto the ends of a triode NMOS resistor array, and the array current is
mirrored to the outputs at 1/100, so Gm = k / (R + 2 rout) and the code sets R.

Every transistor figure here simulates each OTA instance as its extracted layout, with the bias
block, capacitor banks and ladder top as schematics. The characteristics table and the typical
curves are generated (`make datasheet-table`, `make datasheet-figures`) from the run folders of
`signoff run signoff/cenota.toml` and `signoff run signoff/cenota_ota.toml` in the CI run of
commit 8392603, both of which ended in SIGNOFF PASS. Every other figure names the run that made it.

## Block diagram

```
            +--------+     +--------+     +--------+     +--------+     +--------+
inp/inn --->| Gin x2 |-->V1-| G12    |-->V2-| G23    |-->V3-| G34    |-->V4-| G45    |-->V5 ---> outp/outn
            +--------+  |  +--------+  |  +--------+  |  +--------+  |  +--------+  |
                  Gs (V1->V1)  G21 (V2->V1)  G32 (V3->V2)  G43 (V4->V3)  G54 (V5->V4)  GL (V5->V5)
                   C1           C2            C3            C4            C5

iref, en ---> cenota_bias ---> ibias0..11, one per OTA        code[2:0], vcm ---> every OTA
```

Every OTA drives the node on its right or, for the feedback OTAs, on its left, and senses that
node's common mode for its own CMFB. Gs and GL are the source and load terminations. With
g = 0.618, 1.618, 2.000, 1.618 and 0.618, each node capacitance is C = g Gm / (2 pi fc).

| Block | Contents |
|---|---|
| cenota_ota | two class-AB buffers (cenota_buffer), the triode array with its gate replica and code switches (cenota_array), the output current copies (cenota_outstage), the differential-difference CMFB (cenota_cmfb) and the local bias mirrors |
| cenota_bias | the reference switch and mirror, twelve ibias outputs, a Schmitt trigger that squares en into en_out and enb for every OTA, and the inverter pairs that square code0 to code2 into b0 to b2, with a pull-down on every logic pin |
| capacitors | per node two cap_cmim halves with opposite plates on each side, and 1 pF to vss per side for the common-mode loops |

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V | |
| inp, inn | input | vcm +- 50 mV per side | 100 mVpp differential full scale |
| outp, outn | output | vcm | node 5; gate loads only, 0.5 pF per side included in C5 |
| vcm | input | vdd/2 | common-mode reference, gates only |
| iref | input | 1 uA into the pin | reference current, constant over temperature; opened with en low, so the source needs a compliance to the supply |
| en | input | vdd logic, high at least 2.2 V, low at most 1.1 V, any edge from 10 ns to 10 us | high enables; low opens the reference path, holds every bias node at its off rail and the array midpoints at vss; always-on pull-down |
| code0, code1, code2 | input | vdd logic, high at least 2.2 V, low at most 1.1 V | static cutoff code; 10 nA pull-down while en is high; read as 0 while en is low |

Every logic pin is squared once in the bias block, en by a Schmitt trigger behind a 1 Mohm and
0.5 pF input filter, and each code pin by an inverter pair. Levels from the threshold bench (bias
block alone, schematic, `signoff sim signoff/cenota.toml thresholds --corner C` on commit 80fcb3d):

| Pin | Rising threshold (ss, tt, ff) | Falling threshold (ss, tt, ff) | Pull-down at vdd (ss, tt, ff) | Supply current, pin between thresholds (ss, tt, ff) |
|---|---|---|---|---|
| en | 1.73, 1.88, 2.03 V | 1.34, 1.49, 1.64 V | 1.7, 6.8, 17.1 nA | 2.65, 3.21, 3.70 uA |
| code0 to code2 | 1.42, 1.54, 1.64 V | 1.41, 1.52, 1.62 V | 10.1, 10.4, 10.7 nA | 2.58, 3.11, 4.11 uA |

The supply current includes the bias block's own 1.4 uA with the pins at the rails. With every pin
left open, en_out and b0 to b2 stay low. A 1.2 V signal from the SoC's core falls between the
thresholds, so the core must drive these pins through level shifters to the 3.3 V supply.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference current iref | | 1.0 | | uA |
| Source impedance per side (preamplifier) | | 10 kohm and 10 pF | | |
| Load per side (ADC driver) | | | 0.5 | pF |
| Supply ripple in the benches | | 10 mVpp at 100 Hz through 10 ohm | | |

The sign-off corners are tt (3.3 V, 27 C), ss (3.0 V, 0 C, worst-case passives) and ff (3.6 V,
70 C, best-case passives). The trimmed rows run each corner's process at 0 C and 70 C with 3.0 V
and 3.6 V.

## Cutoff code

The code steps the array conductance in equal ratios of about 12%. b0 and b1 switch 2 and 4
triode units onto a base of 15 per half, and b2 raises the replica current so that the whole array
conductance rises by about 1.58. The code is chosen once at 27 C and 3.3 V as the one whose cutoff
lies nearest 249 Hz in log ratio, then held over supply and temperature.

| Code | b2 b1 b0 | Cutoff at tt (Hz) | Step | Gm of one OTA at tt (nS) |
|---|---|---|---|---|
| 0 | 0 0 0 | 166.9 |  | 11.345 |
| 1 | 0 0 1 | 189.4 | 13.5% | 12.854 |
| 2 | 0 1 0 | 211.7 | 11.8% | 14.360 |
| 3 | 0 1 1 | 234.2 | 10.6% | 15.869 |
| 4 | 1 0 0 | 263.4 | 12.5% | 17.800 |
| 5 | 1 0 1 | 298.9 | 13.5% | 20.167 |
| 6 | 1 1 0 | 334.8 | 12.0% | 22.528 |
| 7 | 1 1 1 | 370.8 | 10.8% | 24.895 |

The cutoffs and the Gm values come from the model bench at tt in `make model-records` on commit
fdafded (the Model records): the cutoffs of the ladder with the extracted OTA, and the Gm of one
extracted OTA. The sweep bench of `signoff run` on commit 8392603 gives the same cutoffs within
0.2 Hz. The trim of that run picks code 4 at tt, code 5 at ss and code 2 at ff.

## Electrical characteristics

Minimum and maximum are over the corners and, for the trimmed rows, over the four supply and
temperature points of each corner. Typical is the tt value (the mean of the four tt points for the
trimmed rows).

<!-- characteristics begin -->
This table is generated by doc/characteristics.py from /work/cleanci/build/signoff/cenota/spec/values.csv and /work/cleanci/build/signoff/cenota_ota/spec/values.csv. Min and max are taken over every corner, condition, code and sample of a row, and the typical value is the tt value, or the mean of the tt values where a row has several.

| Parameter | Condition | Min | Typ (tt) | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff | code chosen at 27 C, held over supply and temperature, 0 C and 70 C, 3.0 V and 3.6 V | 225 | 260 | 278.4 | 200 to 300 | Hz | extracted OTA, schematic bias and capacitors |
| Attenuation at 1 kHz relative to 10 Hz | with the chosen code, 0 C and 70 C, 3.0 V and 3.6 V | 57.33 | 60.44 | 66.79 | at least 45 | dB | extracted OTA, schematic bias and capacitors |
| Gain at 10 Hz | with the chosen code, 0 C and 70 C, 3.0 V and 3.6 V | -0.01342 | -0.006416 | -0.002759 | -1 to 1 | dB | extracted OTA, schematic bias and capacitors |
| Cutoff of code 7 over cutoff of code 0 | tt only | 2.222 | 2.222 | 2.222 | 2 to 2.45 |  | extracted OTA, schematic bias and capacitors |
| Largest cutoff step between adjacent codes | tt only | 13.5 | 13.5 | 13.5 | at most 18 | % | extracted OTA, schematic bias and capacitors |
| Smallest cutoff step between adjacent codes | tt only | 10.64 | 10.64 | 10.64 | at least 5 | % | extracted OTA, schematic bias and capacitors |
| Cutoff | code 0, tt only | 167 | 167 | 167 | none | Hz | extracted OTA, schematic bias and capacitors |
| Cutoff | code 1, tt only | 189.4 | 189.4 | 189.4 | none | Hz | extracted OTA, schematic bias and capacitors |
| Cutoff | code 2, tt only | 211.8 | 211.8 | 211.8 | none | Hz | extracted OTA, schematic bias and capacitors |
| Cutoff | code 3, tt only | 234.3 | 234.3 | 234.3 | none | Hz | extracted OTA, schematic bias and capacitors |
| Cutoff | code 4, tt only | 263.4 | 263.4 | 263.4 | none | Hz | extracted OTA, schematic bias and capacitors |
| Cutoff | code 5, tt only | 299 | 299 | 299 | none | Hz | extracted OTA, schematic bias and capacitors |
| Cutoff | code 6, tt only | 334.8 | 334.8 | 334.8 | none | Hz | extracted OTA, schematic bias and capacitors |
| Cutoff | code 7, tt only | 370.9 | 370.9 | 370.9 | none | Hz | extracted OTA, schematic bias and capacitors |
| HD3 below the fundamental | 100 mVpp differential at 50 Hz | 60.98 | 68.06 | 68.13 | at least 40 | dB | extracted OTA, schematic bias and capacitors |
| HD3 below the fundamental | 100 mVpp differential at 50 Hz, tt only | 68.06 | 68.06 | 68.06 | at least 50 (stretch) | dB | extracted OTA, schematic bias and capacitors |
| Input-referred noise | 0.5 Hz to 250 Hz, from .noise, nominal: no mismatch, so matched devices cancel their bias noise | 66.57 | 74.58 | 95.12 | at most 300 | uV | extracted OTA, schematic bias and capacitors |
| Differential PSRR at 100 Hz | worst mismatch sample, 10 mismatch samples | 79.28 | 88.72 | 100.1 | at least 40 | dB | extracted OTA, schematic bias and capacitors |
| Differential PSRR at 100 Hz | 10 mismatch samples, tt only | 79.96 | 88.72 | 95.66 | at least 60 (stretch) | dB | extracted OTA, schematic bias and capacitors |
| Untrimmed differential output offset | magnitude, 10 mismatch samples | 1.203 | 7.322 | 17.12 | none | mV | extracted OTA, schematic bias and capacitors |
| Common-mode loop phase margin | worst integrator node, codes 0 to 7 | 81.91 | 82.47 | 82.94 | at least 55 | deg | extracted OTA, schematic bias and capacitors |
| Class-AB buffer closed-loop peaking | in its OTA, codes 0 and 7 | 0 | 0 | 1e-06 | at most 1 | dB | extracted OTA, schematic bias and capacitors |
| Start-up time | supply and enable ramp, every node common mode within 20 mV of vcm | 0.3555 | 0.3611 | 0.3783 | at most 5 | ms | extracted OTA, schematic bias and capacitors |
| Supply power at the highest-current code (b2 set) | the 1 uA reference current counted at vdd, tt only | 71.37 | 71.37 | 71.37 | at most 80 | uW | extracted OTA, schematic bias and capacitors |
| Real-number model cutoff against the transistors | worst code | 1.332 | 1.439 | 1.927 | at most 5 | % | model against the extracted OTA ladder |
| Recovery time | input held at vss for 1 ms, every node common mode back within 20 mV of vcm | 0.127 | 0.1315 | 0.1405 | at most 5 | ms | extracted OTA, schematic bias and capacitors |
| Enable settling time | en low for 2 ms during a 50 Hz tone, every node common mode back within 20 mV of vcm | 0.1492 | 0.1625 | 0.1696 | at most 5 | ms | extracted OTA, schematic bias and capacitors |
| Tone amplitude change after enable | 20 ms after en rises, against its value before en fell | 2.458e-06 | 0.0002097 | 0.0002097 | at most 1 | % | extracted OTA, schematic bias and capacitors |
| No net of the OTA or the bias block more than 0.3 V beyond either rail during an en edge | every node saved, falling and rising, codes 3 and 7, edge 1e-08 and 1e-05 | 157.1 | 174.8 | 193.2 | at most 300 | mV | extracted OTA, schematic bias |
| Supply power at code 7 with iref's supply and the logic pins counted | 10% under the specification's 80 uW, tt only | 71.37 | 71.37 | 71.37 | at most 72 | uW | extracted OTA, schematic bias and capacitors |
| Supply current with en low | from vdd, iref's supply and the driven logic pins together, from a transient 2 ms to 12 ms after en falls | 10.92 | 12.09 | 17.13 | at most 100 | nA | extracted OTA, schematic bias and capacitors |
| Iref pin beyond either rail with en low | fed from a PMOS copy of the reference | 4.999 | 5 | 5 | at most 300 | mV | extracted OTA, schematic bias and capacitors |
| Node common-mode error | before the trimmed rows, 0 C and 70 C, 3.0 V and 3.6 V | 2.501 | 3.148 | 3.461 | at most 20 | mV | extracted OTA, schematic bias and capacitors |
| Node common-mode error | every code of the sweep, tt only | 2.751 | 2.751 | 2.751 | at most 20 | mV | extracted OTA, schematic bias and capacitors |
| Node common-mode error | before the loop gain is measured, codes 0 to 7 | 2.693 | 2.773 | 3.598 | at most 20 | mV | extracted OTA, schematic bias and capacitors |
| Node common-mode error | before the distortion run | 2.645 | 2.751 | 2.849 | at most 20 | mV | extracted OTA, schematic bias and capacitors |
| Node common-mode error | before the noise run | 2.645 | 2.751 | 2.849 | at most 20 | mV | extracted OTA, schematic bias and capacitors |
| Node common modes within 20 mV of vcm at every code of the model's transistor sweep |  | 2.751 | 2.751 | 3.566 | at most 20 | mV | extracted OTA, schematic bias and capacitors |
| Node common-mode error | before the supply run, 10 mismatch samples | 2.914 | 7.241 | 11.73 | at most 20 | mV | extracted OTA, schematic bias and capacitors |
| Buffer standby current change of one OTA from 3.0 V to 3.6 V | over its value at 3.3 V | 1.77 | 1.84 | 1.944 | at most 20 | % | extracted OTA, schematic bias |
| Differential output current of one OTA per volt of 100 Hz on vdd | worst mismatch sample, 10 mismatch samples | 0.155 | 2.732 | 6.988 | at most 70 | pA/V | extracted OTA, schematic bias |
| Highest rising threshold of en and code0 to code2 | from a slow triangle on each pin | 1.732 | 1.881 | 2.03 | at most 2.2 | V | schematic bias block |
| Lowest falling threshold of en and code0 to code2 | from a slow triangle on each pin | 1.342 | 1.491 | 1.624 | at least 1.1 | V | schematic bias block |
| Highest of en_out and b0 to b2 with the pins left open | from a supply ramp | 7.527e-10 | 1.468e-08 | 7.361e-07 | at most 0.3 | V | schematic bias block |
| Largest pull-down current of any logic pin | with the pin at vdd and en high | 10.13 | 10.39 | 17.09 | at most 20 | nA | schematic bias block |
| Transconductance at code 7 over code 0 | the extracted OTA alone, at its ladder load | 2.18 | 2.194 | 2.207 | 2 to 2.45 |  | extracted OTA, schematic bias |
<!-- characteristics end -->

The HD3 of the real-number model at tt (68.16 dB at code 4, 100 mVpp at 50 Hz, model bench of
the CI run of commit 8392603) lies within 0.2 dB of the transistor distortion bench at tt
(68.06 dB, extracted OTA, the same run). The 60 Hz and 80 Hz two-tone test (100 mVpp a tone)
gives IM3 of 70.2 dB at 40 Hz and 62.2 dB at 100 Hz below one output tone on the trimmed
transistor ladder at tt (`make two-tone` on commit ccb35be, extracted OTA), and 70.2 dB and
62.0 dB in the model (`make model-records` on commit fdafded). The model's records at every corner,
with HD3 and IM3 against drive level, are in the Model records.

The input-referred noise is nominal: .noise runs without mismatch, so the bias noise that matched
devices cancel in the nominal circuit is not counted.

## Departures from the published OTA

- The devices are sg13_hv MOS on 3.3 V, because each buffer stacks three gate-source drops
  (M5, the follower M1 and M6) across the supply.
- A differential-difference pair replaces the resistive CMFB averaging, because kit resistors
  would load the integrator nodes. It corrects at the buffer outputs, ahead of the 1/100 mirror,
  so the mirror scales its noise down with its current.
- The codes step in equal ratios of about 12%, from 0.67 to 1.48 times nominal, so that one code
  absorbs the process spread.
- The published level shift between the output gates is replaced by a floating class-AB pair,
  biased from ibias through diode stacks matched to M5 and M6. The buffer standby current is then
  a fixed multiple of ibias and does not follow the supply. A limiter bounds the output drive to
  about four times the standby current when the follower is cut off.
- The array gates follow the array midpoint through a diode replica, and a matched copy of its
  current is sunk at the midpoint, so the replica current does not reach the buffers.
- A disabled state: with en low a series switch opens the reference path, and every OTA holds each diode-held
  bias node at the rail that turns its devices off, and holds the array midpoints at vss so that
  no node goes below vss on the edge. No bias node is left to leakage, so the disabled filter
  draws only leakage (at most 17.1 nA at ff from vdd, iref's supply and the driven pins together, CI run of commit 8392603) and enabling it again is the
  power-up case. The integrator nodes keep their charge while en is low.

## Area and power

| Item | Figure | Source |
|---|---|---|
| One drawn OTA | 83,993 um2 (1.20 times the plan's 0.07 mm2) | cenota_ota.area_um2 of `signoff run signoff/cenota_ota.toml` in the CI run of commit 8392603 |
| Twelve OTAs | 1.008 mm2 | twelve times the drawn OTA |
| Integrating and common-mode capacitors | 0.051 mm2 of MIM plate | the sizes in spice/cenota.spice |
| Power at tt, code 7, iref's supply and the logic pins counted | 71.37 uW (67.86 uW from vdd, 3.39 uW from iref's supply, 0.13 uW into the pins) | power bench, extracted OTA, CI run of commit 8392603 |
| Current with en low, vdd, iref's supply and the driven pins | at most 17.1 nA (ff) | power bench, extracted OTA, CI run of commit 8392603 |

The bias block and the top level are not drawn yet. The four 100-finger output arrays, nine rows
of 14 finger slots at 10.38 um by 5.25 um each, take about 29,000 um2 of each OTA by the geometry
of layout/cenota_ota.tcl. The drawn area stays on the pending list against the plan's budget, with
three recorded attempts (design note Area of the drawn OTA).

![cenota_ota layout](figures/cenota_ota_layout.png)

## Typical curves

The curves are drawn by doc/plots.py (`make datasheet-figures`) from the files that the benches
wrote into the run folders of `signoff run` in the CI run of commit 8392603, and the two-tone spectrum from the model
testbench's spectrum file of the model bench at tt in the same run. The ladder curves simulate the
extracted OTA with the schematic bias block and capacitors. The common-mode loop bench runs nodes
1 and 5 alone, each with the OTAs that drive it, the schematic bias block and the schematic
capacitors.

![Response at the eight codes, tt](figures/response_codes.png)

![Trimmed response at tt, ss and ff](figures/response_trimmed.png)

![Input-referred noise density](figures/noise_density.png)

![Common-mode loop gain and phase](figures/cmloop_gain.png)

![Model two-tone spectrum at tt](figures/two_tone.png)

## Schematics

![cenota_buffer](figures/cenota_buffer_schematic.svg)

![cenota_array](figures/cenota_array_schematic.svg)

![cenota_outstage](figures/cenota_outstage_schematic.svg)

![cenota_cmfb](figures/cenota_cmfb_schematic.svg)

![cenota_bias](figures/cenota_bias_schematic.svg)

## Verification

Sign-off is `signoff run` on signoff/cenota.toml (the ladder, kind models) and
signoff/cenota_ota.toml (the drawn OTA, kind analog, with DRC, LVS and its Gm span). Three planted
faults are run by signoff on patched copies: the b1 branch drawn with the b0 branch's two units
(caught by the smallest code step), the b2 mirror reference drawn at 10 um instead of 40 um
(caught by the largest code step) and the b1 switch gate wired to the b0 track in the layout
(caught by LVS). The model bench compares the real-number model with the transistor ladder at
every code and corner.

In the CI run of commit 8392603 `signoff run signoff/cenota.toml` passed all 34 specification items and both of
its planted faults, and `signoff run signoff/cenota_ota.toml` passed DRC, LVS, extraction, its
two specification items and its planted fault; both ended in SIGNOFF PASS. The project's pending
list still holds the drawn area against the plan's budget of 70,000 um2, which is a budget of the
plan rather than a row of the specification, the bias block and the whole filter not drawn yet,
and the EEG range and the preamplifier not built yet.

The long transients of an integration bench need ngspice's sparse solver (`.options sparse`);
the README's integration notes say why.
