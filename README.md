# CENOTA

CENOTA is a fifth-order Butterworth OTA-C low-pass filter for the ECG channel of a wearable patch
SoC on IHP SG13G2. It sits between the preamplifier and the ADC driver, removes out-of-band noise
and aliases above 250 Hz, and takes its cutoff from a static 3-bit code, so that one code absorbs
the process spread. It runs on sg13_hv devices from a 3.3 V supply (3.0 V to 3.6 V, 0 C to 70 C).

The filter is a fully differential leapfrog ladder of twelve identical programmable OTAs and five
cap_cmim integrating capacitors. Each OTA follows the transconductor of Mahmoud, Bamakhramah and
Al-Tunaiji (Low-Noise Low-Pass Filter for ECG Portable Detection Systems with Digitally
Programmable Range, sections 2.1 and 2.2): two class-AB buffers copy the inputs onto the ends of a
programmable triode NMOS array, and the array current is mirrored to the outputs with a ratio of
1/100, so Gm = k / (R + 2 rout).

```
            +--------+     +--------+     +--------+     +--------+     +--------+
inp/inn --->| Gin x2 |-->V1-| G12    |-->V2-| G23    |-->V3-| G34    |-->V4-| G45    |-->V5 ---> outp/outn
            +--------+  |  +--------+  |  +--------+  |  +--------+  |  +--------+  |
                  Gs (V1->V1)  G21 (V2->V1)  G32 (V3->V2)  G43 (V4->V3)  G54 (V5->V4)  GL (V5->V5)
                   C1           C2            C3            C4            C5

iref, en ---> cenota_bias ---> ibias0..11, one per OTA        code[2:0], vcm ---> every OTA
```

## Departures from the published OTA

- The devices are sg13_hv MOS on 3.3 V, because the buffer stacks three gate-source drops.
- A differential-difference pair replaces the resistive CMFB averaging, because kit resistors
  would load the integrator nodes. It corrects at the buffer outputs, ahead of the 1/100 mirror.
- The codes step in equal ratios of about 12%, from 0.67 to 1.48 times nominal. b0 and b1 switch
  2 and 4 triode units onto a base of 15, and b2 raises the replica current so that the whole
  array conductance rises by 1.57.
- The published level shift between the output gates is replaced by a floating class-AB pair,
  biased from ibias through diode stacks matched to M5 and M6, so the buffer standby current is a
  fixed multiple of ibias and does not follow the supply. A limiter in the floating pair bounds the
  output drive to about 4 Isb when the follower is cut off.
- The array gates follow the array midpoint through a diode replica carrying IG, and a matched
  copy of IG is sunk at the midpoint so that the replica current does not reach the buffers.

## Results

The last whole `signoff run` is quoted below. RESULTS_PLACEHOLDER

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V | |
| inp, inn | input | vcm +- 50 mV per side | 100 mVpp differential full scale |
| outp, outn | output | vcm | integrator node 5, gate loads only, 0.5 pF per side included in C5 |
| vcm | input | vdd/2 | common-mode reference, gates only |
| iref | input | 1 uA into the pin | reference current, constant over temperature |
| en | input | vdd logic | high enables, low cuts the reference and every bias current |
| code0, code1, code2 | input | vdd logic | static cutoff code |

The OTA (cenota_ota) has the ports vdd, vss, inp, inn, outp, outn, senp, senn, vcm, ibias, b0,
b1 and b2. senp and senn are the CMFB sense inputs, tied to the node the OTA drives, so that a
bench can open the common-mode loop. The OTA has no enable of its own: with en low the bias block
delivers no ibias, and every current of the OTA falls to leakage.

## Files

| Path | Contents |
|---|---|
| xschem/ | the leaf schematics: cenota_buffer, cenota_array, cenota_outstage, cenota_cmfb, cenota_bias |
| xschem/generators/ | the scripts that type out the leaf schematics; edit a script and run it again |
| spice/cenota_ota.spice | the OTA over the netlisted leaves, with its local bias mirrors |
| spice/cenota.spice | the ladder: twelve OTAs, capacitor banks, bias block |
| benches/ | signoff benches (plain ngspice decks) and the trim-search command bench |
| benches/blocks/ | one short testbench per leaf |
| benches/review/ | the runs that close the design review findings |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests of its measurement code and schematics |
| doc/ | the design review table and the notes on design failures |

## Running

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under `PDK_ROOT` and the `signoff`
command, which is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run`
means signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
(signoff/pending), and nothing on that list is signed off.

| Command | What it does |
|---|---|
| `make` | netlists the leaves and runs the typical code sweep, printing the eight cutoffs |
| `make blocks` | runs the block testbenches at tt and prints their figures |
| `make test` | the CI run: the project's tests, then `signoff run signoff/cenota.toml`, then the pending list |

`.ci/run` calls `make test` on a clean clone.

## Simulation notes

- Every simulation runs with `rshunt=1e12` (1 Tohm from every node to ground) and the KLU solver,
  because the ladder's operating point does not converge without them. The shunts are 400 times
  the 2.5 Gohm node resistance the integrators need, and they pull each node's common mode by
  about 3 mV. The noise bench goes back to the sparse solver, because KLU breaks .noise.
- Benches drive the input through the preamplifier's 10 kohm and 10 pF per side, feed vdd through
  10 ohm with 10 mVpp of 100 Hz ripple in transients, feed vcm through 10 kohm and iref from a
  source with 100 Mohm in parallel, and load the outputs with 0.5 pF per side.
