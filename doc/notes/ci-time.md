# CI run of 71 minutes

The first whole CI runs took 64 to 71 minutes on 8 cores, against the 30 minutes the project aims
at. Nearly all of it was ladder operating points, each about 12 s to 15 s of one core with dynamic
gmin stepping.

## Cause

- The trim search ran `op` and then `ac` at each of the eight codes. `ac` computes its own operating
  point, so half of the search was operating points whose values were never read, and a trimmed
  run held 18 of them. The psrr rows alone run 30 times (three corners, ten samples).
- The sweep, cmloop and buffer benches ran an `op` for the common-mode check and then an `ac` that
  computed the same operating point again.
- The power bench ran an `op`, a transient and a second transient with en low, three operating
  points for two figures.

## Fix

- The trim search bisects the code table, which rises with the code, in three or four AC analyses
  (benches/measure.py bisect_code checks the codes that ngspice tried and picks the same code as
  the exhaustive search; the tests compare the two for targets next to every step and outside the
  table, and a falling table fails).
- Each measuring analysis keeps its operating point (`option keepopinfo`), and the common-mode
  check reads it, so no separate `op` is run. A transient's first point serves the same purpose.
- The power bench is one transient: power over one ripple period, then en falls and the supply
  current is averaged over one ripple period from 2 ms after the edge.

A trimmed run now holds at most five ladder operating points (six for psrr), which the stand-in
ladder test counts, and the sweep holds eight instead of sixteen.

## Transients

The first whole CI run on the drawn OTA spent about 20 minutes of one core on each distortion
transient and more than 15 minutes on each recovery transient, against 3.7 minutes and 1.5
minutes with the sparse solver: in these transients KLU needed tens of Newton iterations a point
wherever a part of the circuit is cut off (the overload, the disabled state), as in the enable
bench (design note Disabled state and the en transient). The distortion, recovery, enable and power transients and the
noise analysis run with the sparse solver; the operating points and AC analyses keep KLU.

The whole CI run on a clean clone of commit b9e1ba0 then took 17.8 minutes on 8 cores (1067 s).
