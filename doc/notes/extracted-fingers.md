# Extracted OTA with one device per finger

The first ladder operating point on the drawn OTA, with the netlist that `signoff extract` writes,
took 231 s of one core at tt and ended in a wrong state: node 1 at 0.25 V instead of vcm. The same
operating point on the schematic takes 14.6 s and lands within 3 mV of vcm.

## Cause

Magic extracts every finger of a multi-finger device as a device of its own, and every dummy as
well. One OTA came out as 727 PSP instances instead of about 130, so the ladder held about 8,700
instead of about 1,400, and each instance brings its own internal nodes. Dynamic gmin stepping
then stopped on the stable all-low state that the common-mode clamps are there to leave.

## Fix

layout/merge_fingers.py reads the extracted netlist and writes each group of parallel fingers
(same model, gate, bulk, length and finger width, drain and source in either order) as one device
with w the sum of the finger widths and ng the count, never m, so that the device keeps one
mismatch draw of its whole area, as in the schematic. Source and drain areas and perimeters are
summed with each finger's orientation, and dummies with every terminal on one net are dropped.
Every wiring capacitance is kept. signoff takes this netlist as the OTA's extraction (the
extracted key of cenota_ota in signoff/cenota.toml).

| Netlist of the OTA | Devices per OTA | Ladder operating point at tt | Node 1 |
|---|---|---|---|
| schematic | 130 | 14.6 s | 1.647 V |
| extracted, one device per finger | 727 | 231 s | 0.245 V |
| extracted, fingers merged | 115 | 15.9 s | 1.647 V |

The times are ngspice 45 on one core of this machine, an AC analysis with its operating point
kept (keepopinfo), KLU, rshunt=1e12 and gmin stepping.
