# Ladder operating point

The first whole-ladder `op` at tt (schematic netlists, ngspice 45) ran for 7 minutes, failed gmin
and source stepping, and left every integrator node near 40 mV. Nodesets taken from a one-OTA
operating point did not help.

## Cause

- The leaves made fractional currents from series stacks of unit devices with one gate. Every
  inner node of such a stack starts at 0 V, and Newton does not place it without gmin stepping.
  A four-device PMOS stack alone failed direct Newton, while one device four times as long
  converged at once and carried the same current within 4%.
- The integrator nodes see about 100 Tohm from the cascoded copies, so the twelve OTAs form
  high-gain loops whose Jacobian is close to singular once gmin is stepped away.
- Each PSP device adds seven internal nodes, so the ladder matrix has about ten thousand nodes.

## Fix

- The buffer and output-stage generators now draw each stack as one long device, and parallel
  units of the array and the CMFB copies are fingers of one device. The ladder went from 160 to
  110 devices per OTA.
- Every simulation runs with `rshunt=1e12` and KLU. The op then converges by dynamic gmin stepping
  in about 30 s on an idle core. The shunts move each node's common mode by about 3 mV and limit
  the node resistance to 1 Tohm, 400 times the 2.5 Gohm that the integrators need.
- Direct Newton still fails on every leaf, because PSP in weak inversion needs 100 to 300
  iterations from a zero start. This is why every bench spends most of its time in op.
