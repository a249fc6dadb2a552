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

The figures below come from the whole CI run (`bash .ci/run` with an empty HOME and the shared
lock beside the clone) on a clean clone of commit 8392603. Both `signoff run
signoff/cenota.toml` (34 of 34 specification items) and `signoff run signoff/cenota_ota.toml`
ended in SIGNOFF PASS, the lock check passed, all three planted faults were caught, the project's
tests gave 207 passed and 0 failed, and the rule check passed. The run took 24 minutes 30 seconds
(1,470 s) on 8 cores with nothing else running, within the project's 30 minutes; the ladder's rows
took 1,232 s of it and the two circuit faults 151 s. The commits after it change only documents,
figures and the wording of the excursion row.
The [CENOTA datasheet](doc/datasheet.md) gives every row with its minimum, typical and maximum over
the corners, generated from the same runs, with the typical curves and the leaf schematics.

Every OTA instance of every ladder bench simulates the drawn OTA as extracted (capacitance only,
parallel fingers merged by layout/merge_fingers.py); the bias block, the capacitor banks and the
ladder top are schematic. signoff therefore reports the ladder rows as "on the schematic", and the
table marks them "extracted OTA". The corners are tt (3.3 V, 27 C), ss (3.0 V, 0 C, wcs passives)
and ff (3.6 V, 70 C, bcs passives); the trimmed rows run at 0 C and 70 C with 3.0 V and 3.6 V on
every corner's process after the code is chosen at 27 C and 3.3 V, and the mismatch rows use ten
fixed seeds at each corner. Only the model row compares a figure of the real-number model, with
the extracted OTA ladder.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| -3 dB cutoff after trim | 200 Hz to 300 Hz | 225.1 Hz to 278.4 Hz | ff 70 C 3.0 V, tt 0 C 3.6 V | extracted OTA | met |
| attenuation at 1 kHz | at least 45 dB | 57.3 dB | tt 0 C 3.6 V | extracted OTA | met |
| passband gain at 10 Hz | -1 dB to 1 dB | -0.013 dB | ff 70 C 3.6 V | extracted OTA | met |
| code span (code 7 over code 0) | 2.0 to 2.45 | 2.222 | tt | extracted OTA | met |
| largest code step | at most 18% | 13.5% | tt | extracted OTA | met |
| smallest code step | at least 5% | 10.6% | tt | extracted OTA | met |
| HD3, 100 mVpp at 50 Hz | at least 40 dB (50 dB stretch at tt) | 61.0 dB (68.1 dB at tt) | ff | extracted OTA | met |
| input-referred noise, 0.5 Hz to 250 Hz, nominal (no mismatch) | at most 300 uVrms | 95.1 uVrms | ff | extracted OTA | met |
| differential PSRR at 100 Hz, ten samples | at least 40 dB (60 dB stretch at tt) | 79.3 dB (80.0 dB at tt) | ff sample 8 | extracted OTA | met |
| untrimmed output offset, ten samples a corner | reported | 0.19 mV to 19.4 mV | | extracted OTA | measured |
| CMFB loop phase margin, every code | at least 55 deg | 81.9 deg | ff code 3 | extracted OTA | met |
| buffer peaking, codes 0 and 7 | at most 1 dB | 0.000001 dB | ss code 0 | extracted OTA | met |
| start-up to 20 mV of vcm | at most 5 ms | 0.378 ms | ss | extracted OTA | met |
| power at code 7, iref's supply and the logic pins counted | at most 80 uW | 71.37 uW (67.86 uW from vdd, 3.39 uW from iref's supply, 0.13 uW into the pins) | tt | extracted OTA | met |
| power budget, the same figure | at most 72 uW | 71.37 uW | tt | extracted OTA | met (project row) |
| model cutoff against transistors, worst code | at most 5% | 1.93% (1.44% at tt) | ff | model against the extracted OTA ladder | met |
| model common mode at every code of its transistor sweep | at most 20 mV | 3.57 mV | ss | extracted OTA | met (project row) |
| OTA gm at code 7 over code 0 (cenota_ota) | 2.0 to 2.45 | 2.180 to 2.207 | ff | extracted OTA | met |
| recovery after 1 ms at vss | at most 5 ms | 0.140 ms | ss | extracted OTA | met (project row) |
| en low for 2 ms, node common modes back | at most 5 ms | 0.170 ms | ss | extracted OTA | met (project row) |
| en low for 2 ms, tone amplitude 20 ms later | at most 1% | 0.0003% | tt | extracted OTA | met (project row) |
| en low for 2 ms, common-mode drift of the worst of the five nodes | reported | 54.2 mV to 64.2 mV | ff | extracted OTA | measured |
| worst net of the OTA and the bias block beyond a rail during an en edge, every node saved (10 ns and 10 us, codes 3 and 7, falling and rising) | at most 300 mV | 193.2 mV (xota.xarray_mid, below vss, en falling) | ff code 7, 10 us | extracted OTA | met (project row) |
| current with en low from vdd, iref's supply and the driven pins | at most 100 nA | 17.1 nA (17.06 nA from vdd, 41 pA from iref's supply, 33 pA into the pins) | ff | extracted OTA | met (project row) |
| open iref pin beyond a rail with en low | at most 300 mV | 5.0 mV (above vdd at the ripple's troughs) | ss | extracted OTA | met (project row) |
| highest rising threshold of any logic pin | at most 2.2 V | 2.03 V (en) | ff | schematic bias block | met (project row) |
| lowest falling threshold of any logic pin | at least 1.1 V | 1.34 V (en) | ss | schematic bias block | met (project row) |
| squared outputs with every pin open | at most 0.3 V | 0.74 uV | ff | schematic bias block | met (project row) |
| largest pull-down current with its pin at vdd | at most 20 nA | 17.1 nA (en) | ff | schematic bias block | met (project row) |
| buffer standby current over 3.0 V to 3.6 V | at most 20% | 1.9% | ss | extracted OTA | met (project row) |
| supply injection of one OTA, ten samples | at most 70 pA/V | 7.0 pA/V | ff sample 5 | extracted OTA | met (project row) |
| node common modes before each measurement | at most 20 mV | 11.7 mV | ss psrr sample 5 | extracted OTA | met (project rows) |

At tt the eight codes give 167.0, 189.4, 211.8, 234.3, 263.4, 299.0, 334.8 and 370.9 Hz, and the
trim search picks code 4 at tt, 5 at ss and 2 at ff. The two planted circuit faults were caught by
the code step rows (82.8% and -0.0004% against the limits of 18% and 5%): the b1 branch drawn with the b0 branch's two unit fingers, in the schematic and
the layout, by code_step_min, and the b2 mirror's reference sink MN2R drawn at 10 um instead of
40 um by code_step_max. The second moves the model's GM_4 from 17.80 nS to 30.75 nS and A3_4 from
0.310 to 0.105 per V2 (`signoff sim signoff/cenota.toml model --corner tt` on a patched copy of
commit 1169b1d, against the model bench of that commit). The planted layout fault (the gate of
the b1 switch on the b0 track) was caught by LVS.

The drawn OTA (signoff/cenota_ota.toml) has no DRC violation in the kit's deck, matches its
schematic in LVS (144 devices, 15 ports) and covers 83,993 um2, 1.20 times the plan's 0.07 mm2. The
project's rule check (layout/rule_check.py) puts every N+ area within 12.95 um of a substrate tie
(LU.b, at most 20 um), finds no wide Metal1 within 1.22 um of another line, and leaves 0.110 um of
margin on the wide Metal2 spacing and 0.260 um on Metal3. The crossing runs outside CI are in [Runs
at the crossings](doc/crossings.md), and the design review in [Design review
findings](doc/design_review.rst).

The one open figure in signoff/pending is the drawn area over the plan's budget of 70,000 um2.
Three recorded attempts brought it from 99,729 um2 to 82,950 um2 before the buffer's sink bias
added 1,043 um2, and the design note Area of the drawn OTA puts the floor near 71,900 um2 unless
the CMFB and the band rows are drawn again. It is a budget of the plan, not a row of the
specification, so signoff does not judge it. The list also names the two blocks not drawn yet,
the bias block and the whole filter as a macro, whose locked limits no configuration judges yet,
and the two parts of the specification not built yet, the EEG range and the preamplifier.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V | |
| inp, inn | input | vcm +- 50 mV per side | 100 mVpp differential full scale |
| outp, outn | output | vcm | integrator node 5, gate loads only, 0.5 pF per side included in C5 |
| vcm | input | vdd/2 | common-mode reference, gates only |
| iref | input | 1 uA into the pin | reference current, constant over temperature; the pin is opened with en low, so the source needs a compliance |
| en | input | vdd logic, high at least 2.2 V, low at most 1.1 V, any edge from 10 ns to 10 us | high enables; low opens the reference path and holds every bias node at its off rail; always-on pull-down |
| code0, code1, code2 | input | vdd logic, high at least 2.2 V, low at most 1.1 V | static cutoff code; pull-down while en is high; read as 0 while en is low |

Every logic pin is squared once in the bias block, so that only full-swing signals reach the
OTAs: en by a Schmitt trigger behind a 1 Mohm and 0.5 pF input filter, and each code pin by an
inverter pair whose output is held low while en is low. The threshold bench (bias block alone,
schematic, a slow triangle on each pin, `signoff sim signoff/cenota.toml thresholds --corner C` on
commit 80fcb3d) gives these levels:

| Pin | Corner | Rising threshold | Falling threshold | Pull-down at vdd | Supply current with the pin between its thresholds |
|---|---|---|---|---|---|
| en | tt, 3.3 V, 27 C | 1.88 V | 1.49 V | 6.8 nA | 3.21 uA |
| en | ss, 3.0 V, 0 C | 1.73 V | 1.34 V | 1.7 nA | 2.65 uA |
| en | ff, 3.6 V, 70 C | 2.03 V | 1.64 V | 17.1 nA | 3.70 uA |
| code0 to code2 | tt | 1.54 V | 1.52 V | 10.4 nA | 3.11 uA |
| code0 to code2 | ss | 1.42 V | 1.41 V | 10.1 nA | 2.58 uA |
| code0 to code2 | ff | 1.64 V | 1.62 V | 10.7 nA | 4.11 uA |

The supply current includes the bias block's own 1.4 uA with the pins at the rails. en's
pull-down (three diode-connected long NMOS in series) is always on. Each code pin's pull-down is
a 10 nA copy of the reference, so a disabled filter sinks nothing from code pins that the SoC
keeps driven. With every pin left open, en_out and b0 to b2 stay low. A 1.2 V signal from the
SoC's core falls between the thresholds, so the core must drive these pins through level shifters
to the 3.3 V supply.

The OTA (cenota_ota) has the ports vdd, vss, inp, inn, outp, outn, senp, senn, vcm, ibias, b0,
b1, b2, en and enb. senp and senn are the CMFB sense inputs, tied to the node the OTA drives, so
that a bench can open the common-mode loop. The bias block (cenota_bias) has the ports vdd, vss,
iref, en, code0, code1, code2, en_out, enb, b0, b1, b2 and ibias0 to ibias11. Its outputs en_out
and enb, the squared en and its complement, drive the en and enb of every OTA, so both polarities
of every hold switch on one edge, and b0 to b2, the squared code pins, drive the code inputs of
every OTA.

## Disabled state

With en low a series switch in the bias block opens the reference path, so no current enters the
iref pin, and a hold keeps the reference diodes, the output mirrors and the nodes between the
mirrors and their cascodes off. The squared code outputs are held low. Every OTA holds each of its bias
nodes at the rail that turns its devices off: the gates of M5 and its copies at vdd, of M6 and its
copies at vss, pbias and the class-AB bias node vbp at vdd, ibias, vbn and the array gate at vss,
and the diode-held gates of the b2 mirror, the CMFB mirrors and clamps and the output cascodes
likewise, and the drains of the CMFB's large-signal clamps at their rails. Each channel midpoint of the triode array (mid and the b0 and b1 midpoints) is held at
vss as well, so that the channels cannot drag them below vss while the array gate falls (design
note Enable edge). No bias node is left to leakage, so the disabled filter draws only off-state
leakage and enabling it again is the power-up case.

The integrator nodes are not held. With en low every output copy is off, so each node keeps its
charge and drifts only by leakage, and when en rises the filter resumes from the held state; the
real-number model holds its nodes the same way, and its testbench checks the hold and the resume.
The enable bench prints the worst drift of the five nodes over the 2 ms that en is low.

## Integration notes

- Long transients of the ladder (hundreds of milliseconds with a sampled or piecewise-linear
  input) need ngspice's sparse solver: put `.options sparse` after the options line. On the
  sparse solver the 0.6 s run with a sampled ECG-like input, 50 Hz mains and a 500 Hz artefact
  ran through in 30 minutes of one core (`make long-transient` at tt on commit fdafded). Under
  KLU the same deck had stopped with "timestep too small" at 150.25 ms, at a breakpoint of the
  input source with a code pin's source as the trouble node (commit 8428765), and on commit
  fdafded it had not finished after the bench's 120 minutes (`signoff sim
  benches/tone_runs.toml long_transient_options --corner tt`). See the design note Long
  transients stop under KLU.
- en may switch with any edge from 10 ns to 10 us. The bias block squares it, and no net of an
  OTA or of the bias block goes more than 0.3 V beyond either rail on either edge (project row
  enable_excursion, taken over every node that the edge bench saves). A testbench can drive en
  with one plain ramp: the enable and power benches do, at tt, ss and ff, on the sparse solver
  (design note Plain en ramp at ss).
- iref must come from a source with a compliance to the supply, such as a PMOS mirror output.
  With en low the pin is open, and an ideal current source would drive it far beyond the rails.
  The benches feed it from a cascoded sg13_hv_pmos copy on the reference's own supply, with
  100 Mohm across it, and the power bench holds the open pin inside the rails (project row
  iref_off).
- code0 to code2 are static pins. The code is chosen once at trim and held; no bench switches
  it while the filter runs.
- The noise figure is nominal: .noise runs without mismatch, so bias noise that matched devices
  cancel in the nominal circuit is not counted.
- iref's supply and the logic pins are part of the filter's power: the power row and the
  disabled current add what iref's source delivers (its copy and the 100 Mohm across it) and
  what the driven pins sink to the current of vdd.

## The drawn OTA

cenota_ota is drawn by one Magic Tcl script, layout/cenota_ota.tcl, from the kit's own sg13_hv
device generators, and `make layout` writes build/layout/cenota_ota.gds. The buffers and the
output stage sit above a channel of Metal3 tracks, with the CMFB and local bias on the left and the
triode array on the right below it. The figure is made by layout/plot_layout.py.

![cenota_ota layout](doc/figures/cenota_ota_layout.png)

| Ratio or pair | How the layout sets it |
|---|---|
| output copy to M5 and M6 (1/100) | the copy is one 4/10 um finger inside the 100-finger array of its buffer, next to the centre row, with a dummy at each row end |
| Isb to ibias | the class-AB diodes MD5 and MD6 are four fingers of the same arrays, beside the copy |
| array halves, b0 and b1 branches | every unit is one 0.3/84 um finger in one column; the replica's three units sit at the centre and the halves A and B alternate outwards with b0 and b1 on common centroids |
| CMFB pairs | MA1, MA2, MB1 and MB2 form a common-centroid quad, with their mirrors finger by finger beside them |
| bufp and bufn, outp and outn | mirror images in the buffer region and equal spans in the channel and the CMFB |

## Files

| Path | Contents |
|---|---|
| xschem/ | the leaf schematics: cenota_buffer, cenota_array, cenota_outstage, cenota_cmfb, cenota_bias |
| xschem/plot_schematic.py | prints a leaf schematic to SVG for doc/figures/ |
| spice/cenota_ota.spice | the OTA over the netlisted leaves, with its local bias mirrors |
| spice/cenota.spice | the ladder: twelve OTAs, capacitor banks, bias block |
| layout/cenota_ota.tcl | the drawn OTA, one Magic script |
| layout/merge_fingers.py | merges the parallel fingers of the extracted OTA into devices with ng |
| layout/rule_check.py | the project's own check of LU.b and the wide-metal spacing rules |
| layout/plot_layout.py | the layout figure |
| benches/ | signoff benches (plain ngspice decks), the trim-search command bench, the enable tone measurement, the edge bench's worst-node search (edge.py), the logic-pin threshold bench (thresholds.sp) and the configuration of the crossing runs (crossings.toml) |
| benches/blocks/ | one short testbench per leaf |
| benches/review/ | the runs that close the design review findings, with their configuration |
| signoff/ | the sign-off configurations (the ladder, and the drawn OTA alone), the locked limits and the pending list |
| tests/ | the project's own tests of its measurement code, schematics, extraction merge and rule check; tests/faults/ holds the planted faults |
| doc/ | the design review table, the crossing runs and the notes on design failures |
| model/cenota.sv, model/cenota_measure.sv, model/cenota_tb.sv | the real-number model of the ladder, its measurements and its self-checking testbench (Icarus) |
| benches/model.py, benches/model_fixture.spice | the model bench: the extracted OTA and capacitor banks characterised at a corner, the model's parameter package written, and the model's cutoffs compared with the transistor ladder |
| doc/datasheet.md, doc/plots.py, doc/characteristics.py | the datasheet, the script of its curve figures and the generator of its characteristics table |
| doc/model-results.md, doc/model_results.py | the model's records at every corner and their generator |

## Running

The project needs ngspice 45, xschem, Magic, Netgen, KLayout's Python module, Icarus Verilog
(iverilog and vvp, for the model), the IHP SG13G2 PDK under `PDK_ROOT` and the `signoff` command, which is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run`
means signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
(signoff/pending), and nothing on that list is signed off.

| Command | What it does |
|---|---|
| `make` | netlists the leaves and runs the typical code sweep, printing the eight cutoffs |
| `make layout` | draws the OTA into build/layout/cenota_ota.gds |
| `make extracted` | extracts the drawn OTA and merges its fingers, the netlist every ladder bench simulates |
| `make rules` | checks LU.b and the wide-metal spacing on the OTA's GDS |
| `make figures` | renders the OTA layout figure into doc/figures/ |
| `make schematic-figures` | prints the five leaf schematics into doc/figures/ as SVG |
| `make blocks` | runs the block testbenches at tt and prints their figures, with the branch currents of one OTA at code 7 (ota_tb) |
| `make crossings` | runs the block testbenches and the start-up, enable and common-mode loop benches at the crossings of the supply and temperature ranges (outside CI) |
| `make review` | runs the design review decks (outside CI) |
| `make datasheet-figures` | draws the datasheet curves into doc/figures/ from the runs under `SIGNOFF_TREE` (build/signoff), at `CORNERS` (tt,ss,ff) |
| `make datasheet-table` | writes the characteristics table of doc/datasheet.md from the `signoff run` folders of both configurations |
| `make model` | runs the model bench at tt and prints the model testbench's log |
| `make model-tb` | runs the model testbench alone on a parameter file (`MODEL_PARAMS`, `MODEL_CODE`) |
| `make model-records` | runs the model bench and the testbench with its long records at tt, ss and ff, and writes doc/model-results.md (outside CI) |
| `make two-tone` | runs the 60 Hz and 80 Hz two-tone test on the trimmed transistor ladder at tt and writes its IM3 beside the model's in doc/model-results.md (outside CI) |
| `make long-transient` | runs the 0.6 s ECG-like transient with 50 Hz mains and a 500 Hz artefact on the trimmed ladder, at `LONG_CORNERS` (tt) (outside CI) |
| `make test` | the CI run: the project's tests, the rule check, `signoff run` on signoff/cenota_ota.toml and signoff/cenota.toml, then the pending list |

`.ci/run` calls `make test` on a clean clone.

The sweep, trim, noise and cmloop benches also write their curves (wrdata text files) into each
run's folder, which is build/signoff/cenota/spec/BENCH/POINT after `signoff run` and
build/signoff/cenota.sim.BENCH/spec/BENCH/POINT after `signoff sim`. The figure script takes
either tree and stops with a message when a curve file is missing.

## Simulation notes

- Every simulation runs with `rshunt=1e12` (1 Tohm from every node to ground), and the operating
  points and AC analyses with the KLU solver, because the ladder's operating point does not
  converge without them. The shunts are 400 times the 2.5 Gohm node resistance the integrators
  need, and they pull each node's common mode by about 3 mV. The noise analysis and the
  distortion, recovery, enable and power transients go back to the sparse solver, because KLU
  breaks .noise and needs tens of iterations a point in a transient wherever part of the circuit
  is cut off (design note CI run of 71 minutes).
- Each measuring analysis keeps its operating point (`option keepopinfo`), and the common-mode
  check before it reads that point, so no separate `op` is run.
- Benches drive the input through the preamplifier's 10 kohm and 10 pF per side, feed vdd through
  10 ohm with 10 mVpp of 100 Hz ripple in transients, feed vcm through 10 kohm and iref from a
  cascoded PMOS copy of 1 uA with 100 Mohm across it, and load the outputs with 0.5 pF per side.
