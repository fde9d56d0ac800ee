# Core layout

The core is drawn by `layout/core.tcl`, a Magic script that paints every shape from a few procedures and writes `build/layout/core.gds`. `make layout` builds the GDS and runs DRC (the kit's KLayout deck) and LVS through `signoff/core.toml`, and `make pex` extracts the capacitance. The schematic that LVS reads is `build/spice/core.spice` without its `cparasitic` wire loads, written by make as `build/layout/core.spice`. `make check` builds both files before it runs the configurations.

![left end of the core with the tuning cell](core_layout.png)

The picture shows the left end of the row (limiters, start force inverter, left dummy and the first stages) with the tuning cell below it. It is rendered by `layout/render.py`.

## Floorplan

All stages sit in one row of pitch 16.97 um and height 9.4 um. Ring and line stages alternate (ring, line I, ring, line Q, ...) over 24 positions, with a dummy stage at each end. The ring runs out on every other ring position (r0 to r5) and back on the others (r6 to r11), so that every ring and line link spans four positions. The two turn links are padded to the same length, and the crossing of the ring is made at r0. The stages of the return path are mirrored, so that each link track carries one link after the other without overlap.

| Position | Contents |
|---|---|
| left end | line Q limiter, line I limiter, start force inverter |
| -1 | dummy stage |
| 0, 2, ..., 22 | ring stages r0 to r5 at 0, 4, ..., 20, and r6 to r11 at 22, 18, ..., 2 |
| 1, 5, ..., 21 | line I stages 0 to 5 |
| 3, 7, ..., 23 | line Q stages 0 to 5 |
| 24 | dummy stage |
| right end | ring buffers and quad drivers |
| below | tuning cell, from 56 um left of the limiters to under position 7 |

Each stage holds one delay cell and the two tap inverters of its outputs. The force devices sit at the cell's ends and the tap inverters between them and the main devices, mirrored between the two halves.

## Stage grid

| Layer | Use |
|---|---|
| Metal1 | rails at the bottom (vss) and top (vdd), devices, and three tracks between the rows for the keeper gates and the inputs |
| Metal2 | bias buses (vp_ring, vp_li, vp_lq above the pMOS row; vn_ring, dac_i, dac_q below the nMOS row), the force line of r0, and the vertical pins of every input and output |
| Metal3 | ten link tracks between the bias bands |

Every input and output pin runs over the whole track range on Metal2, whichever track its link uses, so that every stage output carries the same drawn metal. The dummy stages keep the main devices of a stage with contacts in place of the shared nodes, and every node tied to its own rail, so LVS drops them.

## Tuning cell

The tuning cell sits below the row, on both sides of a group of metal3 columns over the left dummy. The masters are on the left, under the limiters and beyond them, and the tuning units, their resistors and the DAC diode are on the right, under the first stages. Each block holds two device rows that face one metal2 channel, with one track for each net of each row, and the tracks of a net meet on its column. A net used on both sides has a column on each, and the two are joined on metal4 just below the row. The columns of the external nets rise into the row: vn_ring, dac_i and dac_q on metal3 to their buses, vp_ring, vp_li, vp_lq and vdd on metal4 over the link tracks, vss to its rail and en to the gate of the start force inverter.

| Block | Contents |
|---|---|
| pMOS masters | MP0 (four units), MP1, MP2, MP3, MP4, MP5 and MP7 in two rows of five, with MP6, MPB and MPK beside them |
| nMOS masters | MN5, MN1, MN3, MN0, MN4, MN2 and MNB in one row, MCB, MC2, MC4, RR, RK and RG in the other |
| tuning units | MT0 to MT3, MTR, MTK and the enable switches MEN, MENR and MENK in one row, RT0 to RT3 in the other |
| DAC diode | MN6, 16 units of 1 by 60 um, two to a strip about a shared drain, in eight strips |

In the pMOS group the ring's four diode units take the corners and MP7 and MP1 the centre. The line copies MP2 and MP4 are point-symmetric about the centre, as are the line diodes MP3 and MP5. In the nMOS row the diode and copy of line I (MN1, MN2) and those of line Q (MN3, MN4) are both centred on the ring's diode MN0. Every transistor is drawn as one finger of the schematic's size (the widest is 4.8 um), all with the same orientation.

The rppd resistors are straight bars 0.5 um wide, with heads drawn as the kit's PCell draws them with `bar 0`. Magic writes them without EXTBlock (111/0), so `layout/extblock.py` adds it over each resistor's poly, 0.18 um beyond, once Magic has written the GDS.

## Junction areas

The delay cell's devices carry `as`, `ad`, `ps` and `pd` from Magic's extraction of the drawn cell. Shared diffusion is split between the two devices as Magic splits it.

## Status

The core is DRC clean and matches its schematic. It has 661 drawn devices (654 transistors and 7 rppd), which are 617 after parallel devices are merged. The extraction gives 2,832 fF of wiring capacitance. The core's bounding box is 564.7 by 55.2 um (31,169 um2), of which the row takes 509 by 9.6 um and the tuning cell 252.8 by 44.0 um.

The core has no `layout` key in `signoff/qshift.toml` yet, so every bench still simulates its schematic with the estimated wire loads. The core's own row, the extracted ring over the tuning window, is not written.

The extraction shows that the row is not yet fit for the ring. Every ring and line stage output carries 22 to 34 fF of wiring, because each link spans four stage pitches of Metal3 and every pin runs the full height of the row in Metal2, where the schematic estimates 2 fF. On the extracted core at tt, with Vtune forced to 0.54 V, the ring runs at 1.20 MHz against 9.78 MHz on the schematic (the front-end ring deck of `python/qshift/frontend.py`, 1.5 us, run by hand). The stage links must be shortened, for example by stacking the three chains in adjacent rows so each link spans one pitch, before the core can carry its `layout` key.
