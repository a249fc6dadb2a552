# Long transients stop under KLU

A 0.6 s transient of the whole ladder (extracted OTA, schematic bias block, trimmed code) with
a sampled input stops under the options line of signoff/cenota.toml
(`reltol=1e-4 method=gear rshunt=1e12 klu`):

```
doAnalyses: TRAN:  Timestep too small; time = 0.15025, timestep = 2.5e-17: trouble with node "vcode2#branch"
```

The input is what an integration bench replays: an ECG-like beat at 120 bpm, 10 mV of 50 Hz
mains, 8 mV of a 500 Hz artefact and 1 mV rms of seeded white noise, sampled at 20 kS/s into a
PWL source (benches/tone_runs.py). The run is `signoff sim benches/tone_runs.toml
long_transient_options --corner tt` on commit 8428765, which stops at 150.25 ms after 469 s.
At ff the same run (commit a82e1ce, where the trim picks code 2) stops at the same time point
with the same trouble node after 418 s. The sparse solver runs the same deck through, so long
transients must use the sparse solver.

On the circuit of the fourth review (commit fdafded: en squared in the bias block, midpoint
holds, lower standing currents) the same KLU run had not finished after the bench's 120 minutes
of one core, and gave no output, while the sparse run of `make long-transient` covered the whole
0.6 s in 30 minutes (table at the end).

## Experiments

Every run below is at tt on the extracted OTA, with the options line of signoff/cenota.toml,
and the solver given. The first two are the first version of the bench (commit d511e77), and
the last two are the bench as it stands; all four went through signoff at the code that the
trim search picks (code 4). The others are plain ngspice 45 on the netlist that signoff wrote
for the first two (the circuit of commit 1a68981), at code 4 unless the change says otherwise,
with one change each against the long run.

| Input | Change | Solver | Result |
|---|---|---|---|
| smooth: the same beat and tones from a B source, no noise | none | KLU | 0.6 s in 976 s |
| smooth | none | sparse | 0.6 s in 1037 s |
| sampled at 4 kS/s, no noise | none | KLU | stops at 133.5 ms, vcode2#branch |
| sampled at 20 kS/s with noise | none | KLU | stops at 150.25 ms, vcode2#branch |
| noise alone at 20 kS/s | none | KLU | stops at 150.25 ms, vcode2#branch |
| noise alone | code 3, so code2 is at 0 V and every MS2 is off | KLU | stops at 150.25 ms, vcode2#branch |
| noise alone | vcode2 removed, code2 tied to vdd through 1 kohm | KLU | stops at 150.25 ms, vcode1#branch |
| noise alone | none | sparse | 0.2 s (the whole run) in 671 s |
| sampled with noise, through signoff with the trim search | none | KLU | stops at 150.25 ms, vcode2#branch |
| sampled with noise, `make long-transient` | none | sparse | see below |
| sampled with noise, through signoff with the trim search, on commit fdafded (squared en, lower standing currents) | none | KLU | not finished after the bench's 120 minutes of one core; no stop point is known |

One OTA alone (benches/ota_fixture.spice) was also run with the noise input under KLU. It had not
finished after 22 minutes of one core and was stopped, so it gives no answer either way.

The accepted steps up to the stop follow the same pattern after every breakpoint of the PWL
source, 2 us, 4 us, 8 us, 16 us and then 20 us (the maximum), with no shrinking ahead of the
stop. The run fails at the first 2 us step after the breakpoint at 150.25 ms, and ngspice cuts
that step down to 2.5e-17 s, below the resolution of the time itself. A circuit node that the
integration cannot follow shrinks the accepted steps first. A smooth input, which has no
breakpoints, runs through under KLU.

## Cause

The stop does not follow the circuit:

- It comes at the same breakpoint with and without the ECG, and at code 3 as at code 4, so with
  different node voltages and a different array.
- Each code pin drives exactly one gate in each OTA (MS0, MS1 or MS2 of the array), from an
  ideal source in the fixture, so no gate is left to the code pins alone. With code2 at 0 V
  every MS2 is off and the stop is unchanged, so it is not the switch at a model boundary.
- With the code2 source gone, the trouble moves to the code1 source at the same time point.
  The branch currents of these sources are a few picoamperes of gate and shunt current, which
  the Newton test holds to abstol (1 pA), so they are the first unknowns to show an error of the
  linear solve.
- The sparse solver, with nothing else changed, runs through.

The stop is therefore taken to be the solver's. A SuiteSparse issue ("Addition of Absolute Pivot
Tolerance for ngspice", 2023) reports that Sparse uses a relative and an absolute pivot
tolerance where ngspice's KLU uses only the relative one, which would fit a linear solve that
fails at one step restart and not elsewhere; whether ngspice 45 still differs so was not
checked. No leaf circuit is changed.

## Fix

Long transients put `.options sparse` after the options line, as the distortion, recovery,
enable and power benches already do. The long run of `make long-transient` does so.

## Long run

`make long-transient` runs `signoff sim benches/tone_runs.toml long_transient` at tt (set
`LONG_CORNERS` for more), with the sampled input above, on the sparse solver, at the code that
the trim search picks. The gains are from the drive to the differential output, by single-bin
DFT over 0.1 s to 0.6 s.

| Run | Corner | Code | Finished | Wall time | Gain at 50 Hz | Gain at 500 Hz | 500 Hz below 50 Hz |
|---|---|---|---|---|---|---|---|
| `make long-transient` on commit fdafded | tt | 4 | 0.6 s, 60,125 points | 1,801 s | -0.013 dB | -29.28 dB | 29.27 dB |
