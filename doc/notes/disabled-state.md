# Disabled state and the en transient

The first ladder cut only ibias when en fell and left every other bias node to leakage. The
disabled ladder drew 152 nA at ff, its en-low operating point came only from ngspice's transient
fallback, and a transient in which en fell stopped with "timestep too small, trouble with node
vdd" within 10 us of the edge.

## Circuit fix

Every diode-held gate of the OTA is now held at the rail that turns its devices off, by a 1/1 um
switch from en (PMOS, to vdd) or enb (NMOS, to vss): the gates of M5 and M6 and their copies, the
class-AB bias nodes vbn and vbp, pbias and ibias, the array gate, the b2 mirror, the CMFB mirrors
and clamp references, and the output cascode bias. The bias block passes en and its inverted enb
to every OTA. With en low the ladder draws only leakage: 12.4 nA at tt, 11.2 nA at ss and 18.4 nA
at ff in the power bench, 2 ms to 12 ms after en falls.

## The transient still stopped

With the holds built, the same transient still stopped 1.35 us after en started to fall, where
the PMOS holds begin to conduct (en near 2.6 V to 2.85 V). Runs with only some of the holds
switching, with several solver options, and with a 100 pF supply capacitor all stopped within a
few microseconds of that point, and one OTA alone disabled cleanly.

## Cause

Two simulator faults, no circuit fault:

- ngspice grows its time step along the linear en ramp and then tries a step of about 1.4 us
  across the point where the holds take over. Newton fails on that step, and after the step is
  cut it never converges again. "trouble with node vdd" only names the first node in node order
  that fails the convergence test. With a 5 ns maximum step the run passes that point, with
  smooth waveforms and no oscillation.
- Once the holds are on, KLU needs 30 to 60 Newton iterations a point and its solution jitters
  (the supply current of a held section moves between 4.41 nA and 4.52 nA from point to point),
  while the sparse solver needs two and holds 4.487 nA. From the disabled operating point KLU
  covered 20 ns of transient in 30 s, the sparse solver 2 ms in 69 s.

Each of the two alone is not enough: the sparse solver still stops at the edge, and small steps
alone stall with KLU.

## Bench fix

The enable and power benches gave each 10 us edge of en as 21 points 0.5 us apart (the same linear
ramp, with breakpoints that keep every step across it short) and use the sparse solver, as the
noise bench already does. Since the trigger was drawn again they drive en with one plain ramp an
edge (design note Plain en ramp at ss). The 82 ms enable bench then runs in about 3 minutes of one core at each
corner.

## Noticed

While en falls the PMOS holds act at en near 2.6 V and the NMOS holds, through the bias block's
inverter, near 1.2 V. For about 4 us ibias has no drive and floats at 0.62 V to 0.72 V on its own
charge, the 1/1 um inverter draws up to 17 uA more while en crosses mid supply, and when the NMOS
holds fire some floating nodes are pushed past the rails (the array midpoint to -0.57 V, the b2
switch node to -0.46 V) and recover through leakage. None of it reaches a row: the node common
modes drift 79 mV to 98 mV during the 2 ms low and are back within 20 mV 0.024 ms after en rises.
