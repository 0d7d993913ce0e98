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
| CTJ | metal3 | One lane per cell column from its column buffer, 1.3 um left of IOUT |
| VBP, VBPC | metal2, metal3 | A track each along every cell row, joined by two buses at the right |
| IOUT, DUMP | metal3, metal2 | A lane each per cell column, joined by two buses above the array |
| VSS shields | metal3 | A lane 0.65 um left of IOUT and one 0.65 um right of DUMP, tied to the VSS rail of every cell row |

Every port is labelled in the top cell: RT0 to RT15 and CT0 to CT14 on the metal1 pad of their
buffer input, VDD, VSS, VBP and VBPC on their metal3 buses, IOUT and DUMP on their metal2 buses.
Row line 15 has no next row, so the RTN track of its cell row is tied to VSS, and the lane of
column line 15 is tied to VSS under the array.

Each CTJ lane has a VSS shield between it and IOUT, and DUMP has a VSS shield at the same pitch
on its other side, so both outputs have the same neighbours. CTJ leaves its gate on metal2 and
jogs 0.38 um left to make room for the shield. `python3 -m measure.coupling` sums the coupling
capacitors of IOUT and DUMP in the netlist that `signoff extract signoff/hostim_array.toml
dac_array` writes (`build/extracted/dac_array.spice`), over the whole array:

| Coupling | IOUT before | DUMP before | IOUT after | DUMP after |
|---|---|---|---|---|
| Column lines | 162.3 fF | 19.5 fF | 1.5 fF | 0.2 fF |
| Row lines | 29.0 fF | 33.4 fF | 27.2 fF | 26.7 fF |
| Decoder pull nodes | 22.5 fF | 0.8 fF | 21.6 fF | 0.6 fF |
| Switch gates (on_b, off_b) | 31.3 fF | 16.2 fF | 30.9 fF | 15.0 fF |
| VSS | 38.7 fF | 46.4 fF | 261.2 fF | 265.1 fF |
| All wiring | 494.6 fF | 410.4 fF | 548.5 fF | 541.0 fF |

"Before" is the layout of commit fbab90d and "after" that of commit 9ccaf38. Inside the cells
IOUT still couples more than DUMP to the decoders' pull nodes and switch gates, because the IOUT
contact sits next to the pfet decoder strip.

The pictures are written from the GDS by `layout/plot.py` (`make pictures`). The first marks
the dummy ring and numbers each slot with its row or column line, as the port labels place them.
The second shows one unit cell with the tracks and lanes of the top cell.

![Unit cell](../doc/unit_cell.png)

## Row and column order

Row lines and column lines use the same order of slots, from the bottom or the left:

| Line | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Slot | 11 | 2 | 13 | 3 | 8 | 12 | 0 | 9 | 6 | 15 | 7 | 1 | 10 | 5 | 14 | 4 |

`layout/line_order.py` scores an order by the integral error of the thermometer fill. Code
16 k + m turns on the rows of lines 0 to k - 1 and the first m cells of the row of line k, each
unit's current is off by a gradient of its slot's offset from the centre, and the integral error
is the largest INL over the 255 codes, endpoint fit, in units times gradient units. The gradients
are linear along x, along y and along the diagonal (x + y), and radial quadratic (x² + y²), with
x and y in slots. The score adds the four errors, each over the gradient's spread across the
array (15, 15, 30 and 112). A spread of 1% of a unit thus gives an integral error of the score
times 0.01 LSB at most. The order above is the best of a local search (swaps and moves of one
line) from 40 random starts with seed 1, and `tests/test_line_order.py` checks that no swap or
move improves it. `make line-order` prints this table (about 40 s):

| Order | Slots of lines 0 to 15 | x | y | diagonal | radial | Score |
|---|---|---|---|---|---|---|
| plain | 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 | 31.8 | 508.2 | 532.9 | 1116.0 | 63.73 |
| centre-out | 7 8 6 9 5 10 4 11 3 12 2 13 1 14 0 15 | 7.5 | 112.9 | 105.9 | 2161.7 | 30.86 |
| centre and edge pairs | 7 8 0 15 6 9 1 14 5 10 2 13 4 11 3 12 | 7.4 | 119.2 | 118.3 | 672.3 | 18.39 |
| searched, drawn | 11 2 13 3 8 12 0 9 6 15 7 1 10 5 14 4 | 6.9 | 62.7 | 62.6 | 328.1 | 9.66 |

The same search from seeds 2 and 3 ends at other orders that score 9.51 (radial 306.4) and 9.67,
so the search ends in a flat region, and the drawn order was kept for a gain of 2%. The y and
diagonal errors cannot go much lower, because filling an edge row moves the y error by 16 x 7.5
= 120 units, so it reaches about 60 at some code.

## Status

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS against `spice/dac_array.spice` | 3196 devices and 37 ports match |
| Extraction, `parasitics = "c"` | 8,048 fF of wiring |
| Area (`dac_array.area_um2`) | 38,565 um2 |
| `array_walk`, smallest step at tt, ss_cold, ff_hot | 0.621, 0.613, 0.625 uA |
| Planted fault `last_row_tap` | caught, smallest step -9.31, -9.19, -9.38 uA |
| `fast_edge` at ss_cold on the extraction | 0.289 us, overshoot 1.76% |

These come from `signoff run -j 1 signoff/hostim_array.toml` on commit 9ccaf38, which ends
SIGNOFF PASS, and from `signoff sim signoff/hostim.toml fast_edge --corner ss_cold` on the same
layout. That run had the row `hostim_array:spec:array_walk` taken out of `signoff/pending`,
because nothing fails under it now. The configuration lists only `unit_cell`, which signoff
reads for the schematic of `dac_array`, and notes the 17 kit devices of the walk's bench fixtures
as devices in no layout.
`signoff/hostim.toml` simulates the extracted array in every bench that includes
`spice/dac_array.spice`, and signoff drops that file's own `dac_array` from such a deck, so the
decks need no change.

The walk's bench holds the extracted array and bench fixtures written in the deck from kit
devices. A 10 uA reference with 1 GOhm and 1 pF feeds an nfet mirror of 25 units of 1/20, as in
`bias_gen`. Its sinks pull 10 uA from a cascoded PMOS diode of 16 unit sources and cascodes,
which sets VBP and copies `bias_gen` at TRIM 16, and one 0.4 uA unit from a 0.5/8 pfet diode,
which sets VBPC. IOUT flows into a copy of the output mirror's input (three 21/1.4 elements
under a g5v0d10v5 90/1 cascode, whose gate comes from 10 uA through a 20/2 pfet mirror into the
replica diode and its gate capacitors). DUMP goes to ground. One walk at ff_hot, alone on the
machine, took 166 s and 3.4 GB (`/usr/bin/time signoff sim signoff/hostim_array.toml array_walk
--corner ff_hot`, commit 9ccaf38), against 195 s and 3.6 GB for the bench of commit fbab90d with
the real blocks.

The extracted wiring slows the full-scale edge: `fast_edge` settles in 0.289 us at ss_cold, against
0.057 us with the estimated loads, and still well within its 1 us limit. The shields and the new
order changed it little (0.292 us and 1.86% overshoot on the layout of commit fbab90d).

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


### Centre-out order worst under a radial gradient
The centre-out order (7, 8, 6, 9, ... 0, 15) cancels a linear gradient every two rows, but it
adds the rows of the largest radial error last and gave an integral error of 2,162 gradient units,
against 1,116 for plain order. Fix: the order is chosen by `layout/line_order.py` against linear
and radial gradients together (328 under the radial one).

### CTJ beside IOUT only
The CTJ lane ran 0.62 um beside the IOUT lane over the whole column height, while DUMP had no
switching neighbour, so IOUT coupled 162 fF to the column lines against 19.5 fF for DUMP.
Fix: VSS shield lanes beside IOUT and DUMP at the same pitch.

### Metal2 notch at the CTJ jog
The first jog of CTJ was a 0.3 um strip between two via pads of 0.32 and 0.37 um height, which
left notches of 0.11 um in metal2 (m2.2, 512 errors in the KLayout deck). Fix: the jog is as tall
as the larger pad.

### Walk bench with undrawn blocks
The walk's bench fed the array from `bias_gen` and loaded it with `output_ref`, `cal_load` and
the comparator, so the array's configuration held the row on their schematics and it could
never pass. Fix: the bias and the mirror input are bench fixtures written in the deck from kit
devices, and the configuration lists only the unit cell.
