# OTA transconductance below plan

The first code sweep of the whole ladder at tt (schematic) put the eight cutoffs at 140 Hz to
310 Hz, so 250 Hz fell at code 5 instead of between codes 3 and 4.

## Cause

The body effect of the follower M1 gives each class-AB buffer a small-signal gain of 0.80, so the
array sees 0.8 of the input and Gm = 0.8 k / (R + 2 rout) = 16.6 nS at 1.0 times nominal, not
20 nS. The block testbench of the output stage shows 16.4 nS with R = 490 kohm.

## Fix

The integrating capacitors were scaled to a 10.62 pF unit (gi Gm / (2 pi 250 Hz) at 16.6 nS),
which brings 250 Hz back between codes 3 and 4 and keeps the code table's margin on both sides.
