# Unit array layout

The 16 x 16 array of `dac_array` is drawn by `layout/dac_array.tcl`, which Magic runs with the
kit's sky130A start-up file. `make layout` (part of `make all`) writes `build/layout/dac_array.gds`
and the Magic cells beside it. Every device is painted directly, with no device generator, so the
script also fixes the position of every contact and wire.

![Unit array](../doc/dac_array.png)

## Floorplan

The unit cell is 10.8 um wide and 9.2 um tall. Its decoder sits on the left: one nfet strip and one
pfet strip share four vertical gate lines (inverter input, RTN, RTI, CTJ). The analog devices sit
on the right in one n-well with the pfet decoder: the switch pair above the strip of IOUT, common
node and DUMP contacts, the 2/0.5 cascode beside it, and the 1.5/6 unit source across the top.
VSS and its substrate tap run along the bottom edge of the cell, VDD and its well tap along the
top edge, both on metal1.

The 256 cells are placed in a ring of 68 dummy cells. A dummy has the same diffusion and poly, but
gate, source and drain of every device are tied to its rail, so LVS drops it. The line buffers of
the 16 rows stand in a column at the left, each in the cell row of its own line, and the 15 column
buffers stand in a row under the array.

| Net | Layer | Route |
|---|---|---|
| VDD, VSS | metal1, metal3 | A rail along every cell row, joined by two vertical buses at the left |
| RTI, RTN | metal2 | Two tracks along each cell row, each joined to the trunk of its row line |
| row0 to row15 | metal3 | One vertical trunk per row line between the buffers and the array |
| CTJ | metal3 | One lane per cell column from its column buffer |
| VBP, VBPC | metal2, metal3 | A track each along every cell row, joined by two buses at the right |
| IOUT, DUMP | metal3, metal2 | A lane each per cell column, joined by two buses above the array |

Every port is labelled in the top cell: RT0 to RT15 and CT0 to CT14 on the metal1 pad of their
buffer input, VDD, VSS, VBP and VBPC on their metal3 buses, IOUT and DUMP on their metal2 buses.
Row 15 has no next row, so the RTN track of its cell row is tied to VSS, and the lane of column 15
is tied to VSS under the array.

## Row and column order

Row lines and column lines use the same order of slots, from the bottom or the left:

| Line | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Slot | 7 | 8 | 6 | 9 | 5 | 10 | 4 | 11 | 3 | 12 | 2 | 13 | 1 | 14 | 0 | 15 |

Each pair of consecutive lines lies on both sides of the centre, so a linear gradient cancels
every two steps of the thermometer code, and a quadratic gradient gives an error that is symmetric
about the middle code instead of one that grows along the ramp.

## Status

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS against `spice/dac_array.spice` | 3196 devices and 37 ports match |
| Extraction, `parasitics = "c"` | 7,414 fF of wiring |
| Area (`dac_array.area_um2`) | 38,565 um2 |
| `array_walk`, smallest step at tt, ss_cold, ff_hot | 0.622, 0.615, 0.628 uA |
| Planted fault `swapped_row_lines` | caught, smallest step -8.70, -8.60, -8.79 uA |
| `fast_edge` at ss_cold on the extraction | 0.288 us |

These come from `signoff run signoff/hostim_array.toml` and from `signoff sim` of `fast_edge`.
The walk row still fails as a row, because its bench also simulates `bias_gen`, `output_ref`,
`cal_load` and `comparator`, which have no layout yet. The estimated wire capacitors of the array
netlist are gone, and `signoff/hostim.toml` simulates the extracted array in every bench that
includes `spice/dac_array.spice`. Signoff drops that file's own `dac_array` from such a deck, so the
decks need no change. `unit_cell` stays in `library.cells`, because signoff reads it for the
schematic of `dac_array`.

Moving the walk into `signoff/hostim.toml`, where schematic blocks beside the extraction are
normal, was tried and undone. The array's own configuration (kind analog) then has no bench that
holds the drawn cell, and signoff stops its spec group with "no binding row is measured by a
bench". A bench with the array alone would need its bias and load from fixtures in place of
`bias_gen` and `output_ref`. The walk therefore stays where it is and stays listed, and the
extracted array is judged with the real blocks by `dac_ramp` in `signoff/hostim.toml`.

The extracted wiring slows the full-scale edge: `fast_edge` settles in 0.288 us at ss_cold, against
0.057 us with the estimated loads, and still well within its 1 us limit.

## Design failures

### Poly contacts too close to p-diffusion
The first gate contacts sat 0.215 um from the pfet diffusion. Magic's full rules ask 0.235 um
(licon.9 with the p-implant enclosure), which the 0.19 um contact-to-diffusion rule hides.
Fix: every gate contact near a pfet sits 0.245 um from its diffusion.

### Cascode gate contact against the source end cap
The cascode's gate contact pad came within 0.1 um of the end cap of the 6 um source gate (poly.2
asks 0.21 um). Fix: the source strip moved up by 0.2 um and the cell grew from 8.8 to 9.2 um.

### Small metal3 pads in the cell
The via stacks of CTJ, IOUT and DUMP end on metal3 pads of 0.33 x 0.33 um, under the 0.24 um2
minimum area when the cell is checked alone. Fix: the pads are 0.74 um tall along their lanes.

### Dummy devices in LVS
The first dummies had their diffusion tied to the rail and their gates left floating. Signoff drops
a device only when gate, source and drain are on one net, so LVS counted 816 extra devices.
Fix: in a dummy the shared gate lines are split, and each half is contacted to its own rail.

### Supply bus vias
Three overlapping via stacks per rail at a 0.3 um pitch broke the via1 and via2 spacing rules,
because Magic does not merge contact areas. Fix: one metal1 and metal2 strip per rail with three
separate stacks at a 0.4 um pitch, and the metal3 buses reach past the lowest stack.
