# Area of the drawn OTA

The plan gives each OTA at most 0.07 mm2 (70,000 um2) of layout. The first drawn cenota_ota
(commit 6200767) covered 99,729 um2. Three changes to layout/cenota_ota.tcl, each on top
of the one before, brought it to 82,950 um2. No device, size or connection changed. LVS still
matches 129 devices and 15 ports.

## Where the area goes

The regions were measured with KLayout's Python on build/layout/cenota_ota.gds, as the bounding
box of every drawn layer inside a window around each region. The M5 and M6 rows include their tap
strips and the lanes between the two buffers. The band is the rows of small buffer devices between
M6 and M5, with their Metal3 channels.

| Region | 6200767 (um) | 6200767 (um2) | Attempt 3 (um) | Attempt 3 (um2) |
|---|---|---|---|---|
| M5 arrays of both buffers | 274.7 x 69.5 | 19,101 | 316.2 x 48.5 | 15,331 |
| Band rows and channels | 269.9 x 62.7 | 16,925 | 269.9 x 62.6 | 16,898 |
| M6 arrays of both buffers | 273.5 x 70.5 | 19,276 | 315.6 x 48.7 | 15,366 |
| Top channel | 309.3 x 26.0 | 8,037 | 309.3 x 14.8 | 4,574 |
| CMFB | 197.3 x 87.7 | 17,303 | 197.3 x 87.7 | 17,303 |
| Triode array | 109.9 x 71.6 | 7,871 | 109.9 x 71.6 | 7,871 |
| Sum of the regions | | 88,513 | | 77,343 |
| Bounding box | 315.2 x 316.5 | 99,729 | 316.2 x 262.3 | 82,950 |

The four output arrays held 38% of the bounding box, and their gates only 16,800 um2 (4 x 105
fingers of 4/10 um). In the first layout a finger slot was 10.38 um x 6.2 um, 1.6 times its gate.
Each array had 132 slots for 105 active fingers. The CMFB is set by its 160 um long devices and
was not changed.

## Attempts

Every attempt was built and checked from the clone's root with `make layout extracted`,
`signoff run signoff/cenota_ota.toml` and `$PYTHON_EXE layout/rule_check.py
build/layout/cenota_ota.gds cenota_ota`. The area is signoff's cenota_ota.area_um2 of the drawn
layout. The bufp and bufn loads are the summed wiring capacitances of each net in
build/extracted/cenota_ota.spice (extracted layout, written by `make extracted`).

| Attempt | Change | area_um2 | DRC | LVS | Rule check | bufp, bufn (fF) | signoff run |
|---|---|---|---|---|---|---|---|
| none (6200767) | | 99,729 | pass | pass | pass | 628.7, 616.5 (1.98%) | SIGNOFF PASS |
| 1 | array row pitch 6.2 um to 5.25 um | 92,812 | pass | pass | pass | 570.4, 558.2 (2.19%) | SIGNOFF PASS |
| 2 | 1, and nine rows of 14 fingers instead of eleven of 12 | 86,492 | pass | pass | pass | 580.7, 568.4 (2.15%) | SIGNOFF PASS |
| 3 | 2, and the top channel at 1.2 um pitch | 82,950 | pass | pass | pass | 599.6, 593.5 (1.03%) | SIGNOFF PASS |

In attempt 1 only the drain contacts of the array fingers carry Via1. The drain strap therefore
runs in Metal2 across the middle of its own row instead of over the next row's rail, and the rows
close up to the kit rules. These are the tap 0.43 um from the channel (pSD.i1 and pSD.j1 with the
pSD enclosure), a tap and rail 0.3 um wide, and the rail 0.18 um from the gate contact's Metal1.
The dummy ties are drawn 0.3 um wide, because a wide Metal1 block would face the next rail at
0.21 um, below the 0.22 um of M1.e. The trunk exits and the two array channels moved 0.75 um to
1.0 um closer to the arrays.

In attempt 2 each row holds 12 active fingers between its two dummies, so the 100 array fingers
fill eight rows and four fingers of the centre row. The centre row holds a dummy, the four diode
fingers and the copy, then after the break a dummy, the four array fingers and two dummies. The
gate of those four fingers goes up in Metal3 to the next row's gate strip. The arrays grow to
316.2 um across both buffers, about the width of the CMFB and triode array below, so the buffer
region is centred over them. The generator counts its via contacts from its own left end. The
seven-finger device of the centre row therefore takes Via1 on the generator's sources on the
mirrored side, which keeps the two buffers identical.

In attempt 3 the top channel holds its eight tracks at 1.2 um pitch with 3 um supplies. bufp and
bufn lie between vss and vdd, so that each has one wide neighbour at the same spacing. This
halves their mismatch, which comes from the CMFB trunks and the triode array's buses.

The ota bench gave the same figures on every attempt as on 6200767, because it is an AC analysis
at 1 Hz where wiring capacitance does not enter. The limit of gm_span is 2.0 to 2.45.

| Corner | gm0_ns | gm7_ns | gm_span |
|---|---|---|---|
| tt | 22.67 | 49.78 | 2.196 |
| ss | 23.01 | 50.72 | 2.204 |
| ff | 21.83 | 47.74 | 2.187 |

The figures are from `signoff run signoff/cenota_ota.toml`, ota bench, on the extracted layout.

Attempts 1 and 2 alone put bufp and bufn more than 2% apart, which the plan does not allow. The
difference of 12.2 fF lies outside the arrays, but the arrays' smaller drain straps lower both
totals. Attempt 3 is the one to keep.

## Conclusion

Attempt 3 gives 82,950 um2, 1.19 times the budget, and passes DRC, LVS, the rule check and
signoff's ota bench. The arrays of the two buffers are exact mirror images on every layer, and
so is the Metal3 of the whole buffer region.

The 70,000 um2 budget cannot be reached by changing the arrays alone. At 10.38 um x 5.25 um a
finger slot is 54.5 um2. The 105 active fingers of an array, two dummies a row and the break
after the copy need at least 116 slots even in five long rows, which is 6,300 um2 an array and
25,300 um2 for the four. The band, CMFB, triode array and top channel as drawn hold 46,600 um2.
Together that is about 71,900 um2 before any gap in the floorplan, so the budget can only be met
if the CMFB and the band rows are drawn again as well.

## After the buffer's sink bias

The buffer's headroom fix (design note Buffer headroom at ff and 70 C) adds MBD, MBR and MOBL to
each buffer and widens MB, which makes band rows n1 and n2 about 1 um taller and adds three tracks
to the channels. `signoff run signoff/cenota_ota.toml` gives 83,993 um2 for the drawn OTA with
them, 1,043 um2 more than attempt 3 and 1.20 times the budget.
