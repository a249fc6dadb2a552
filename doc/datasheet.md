# CENOTA datasheet

CENOTA is a fully differential fifth-order Butterworth low-pass filter for the ECG channel of a
wearable SoC on IHP SG13G2. It sits between the preamplifier and the ADC driver, removes noise and
aliases above its 250 Hz cutoff, and takes the cutoff from a static 3-bit code, so that one code
chosen at test absorbs the process spread. It runs on sg13_hv devices from 3.0 V to 3.6 V and
0 C to 70 C and draws about 66 uW.

The filter is a leapfrog OTA-C ladder of twelve identical programmable OTAs, five floating
cap_cmim integrating capacitors and a bias block that gives each OTA its own copy of a 1 uA
reference. Each OTA is the transconductor of Mahmoud, Bamakhramah and Al-Tunaiji (Low-Noise
Low-Pass Filter for ECG Portable Detection Systems with Digitally Programmable Range): two class-AB
buffers copy the inputs onto the ends of a triode NMOS resistor array, and the array current is
mirrored to the outputs at 1/100, so Gm = k / (R + 2 rout) and the code sets R.

Unless a figure says otherwise, it comes from the whole CI run named in the characteristics
table below, with every OTA instance simulated as its extracted layout and the bias block,
capacitor banks and ladder top as schematics.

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
| cenota_bias | the reference mirror, twelve ibias outputs and the enable logic (en, enb) |
| capacitors | per node two cap_cmim halves with opposite plates on each side, and 1 pF to vss per side for the common-mode loops |

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V | |
| inp, inn | input | vcm +- 50 mV per side | 100 mVpp differential full scale |
| outp, outn | output | vcm | node 5; gate loads only, 0.5 pF per side included in C5 |
| vcm | input | vdd/2 | common-mode reference, gates only |
| iref | input | 1 uA into the pin | reference current, constant over temperature |
| en | input | vdd logic | high enables; low cuts the reference and holds every bias node at its off rail |
| code0, code1, code2 | input | vdd logic | static cutoff code |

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
CODE_TABLE

The cutoffs are the sweep bench's and the Gm values the model bench's, both at tt in the whole CI
run, on the extracted OTA. The trim picks code 4 at tt, code 5 at ss and code 2 at ff.

## Electrical characteristics

Minimum and maximum are over the corners and, for the trimmed rows, over the four supply and
temperature points of each corner. Typical is the tt value (the mean of the four tt points for the
trimmed rows).

<!-- characteristics begin -->
<!-- characteristics end -->

The HD3 of the real-number model at tt (MODEL_HD3 dB at code 4, 100 mVpp at 50 Hz, model bench)
lies within 1 dB of the transistor distortion bench at tt (TRANSISTOR_HD3 dB, extracted OTA). The
model's two-tone test at tt gives IM3 of MODEL_IM3_40 dB at 40 Hz and MODEL_IM3_100 dB at 100 Hz
below one output tone (60 Hz and 80 Hz, 100 mVpp each). The model's records at every corner,
with HD3 and IM3 against drive level, are in doc/model-results.md.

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
- A disabled state: with en low the bias block cuts iref, and every OTA holds each diode-held
  bias node at the rail that turns its devices off. No node is left to leakage, so the disabled
  filter draws only leakage (IDD_OFF nA at ff) and enabling it again is the power-up case.

## Area and power

| Item | Figure | Source |
|---|---|---|
| One drawn OTA | 99,729 um2 (1.42 times the plan's 0.07 mm2) | layout, signoff/cenota_ota.toml |
| Twelve OTAs | 1.197 mm2 | twelve times the drawn OTA |
| Integrating and common-mode capacitors | 0.051 mm2 of MIM plate | the sizes in spice/cenota.spice |
| Power at tt, code 3 | POWER uW | power bench, extracted OTA |
| Supply current with en low | at most IDD_OFF nA | power bench, extracted OTA |

The bias block and the top level are not drawn yet. The four 100-finger output arrays take about
56,000 um2 of each OTA.

![cenota_ota layout](figures/cenota_ota_layout.png)

## Typical curves

The curves come from the files that the benches write into their run folders during the whole CI
run, plotted by doc/plots.py (`make datasheet-figures`). The ladder curves simulate the extracted
OTA with the schematic bias block and capacitors. The common-mode loop runs on one node with its
OTAs, an ideal bias and the schematic capacitors.

![Response at the eight codes, tt](figures/response_codes.png)

![Trimmed response at tt, ss and ff](figures/response_trimmed.png)

![Input-referred noise density](figures/noise_density.png)

![Common-mode loop gain and phase](figures/cmloop_gain.png)

![Model two-tone spectrum at tt](figures/two_tone.png)

## Schematics

SCHEMATICS

## Verification

Sign-off is `signoff run` on signoff/cenota.toml (the ladder, kind models) and
signoff/cenota_ota.toml (the drawn OTA, kind analog, with DRC, LVS and its Gm span). Three planted
faults are run by signoff on patched copies: the b1 branch drawn with the b0 branch's two units
(caught by the smallest code step), the b2 mirror reference drawn at 10 um instead of 40 um
(caught by the largest code step) and the b1 switch gate wired to the b0 track in the layout
(caught by LVS). The model bench compares the real-number model with the transistor ladder at
every code and corner.
