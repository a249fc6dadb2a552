# Common-mode loop measured on the drawn OTA

On the extracted OTA the cmloop bench stopped at tt and ff with "node 1 loop gain never crosses
unity", and at ss gave 153 deg for node 1, against 106 deg on the schematic before.

## Cause

The bench opened the loop with a voltage source between each node and the sense inputs, which
measures (G + Ys)/Yn instead of G/(Yn + Ys), and is accurate only where the sense side's
admittance Ys is small against the node's Yn. The sense inputs of node 1 are the 2/80 um CMFB
pairs of four OTAs plus their extracted wiring, about as much capacitance as the node's own 1 pF
to vss per side, so the measured gain had a floor near 0 dB above 30 kHz.

## Fix

benches/cmloop.sp runs a second AC analysis with a current injected into each sense side and
combines the two, T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the two admittances are.
tests/test_cmloop.py checks it on a stand-in whose sense inputs carry as much capacitance as the
node: the unity-gain frequencies of nodes 1 and 5 come out at their known 2.52 kHz and 1.79 kHz
and the margin at 90 deg, and stand-ins with a pole and a zero make either node the worse one.
The whole CI run gives 81.8 deg to 82.9 deg at tt, ss and ff for every code, with node 1 crossing
unity near 3.6 kHz.
