# Core layout

The core is drawn by `layout/core.tcl`, a Magic script that paints every shape from a few procedures and writes `build/layout/core.gds`. `make layout` builds the GDS and runs DRC (the kit's KLayout deck) and LVS through `signoff/core.toml`, and `make pex` extracts the capacitance. The schematic that LVS reads is `build/spice/core.spice` without its `cparasitic` wire loads, written by make as `build/layout/core.spice`.

![left end of the core](core_layout.png)

The picture shows the left end: the line Q and line I limiters, the start force inverter, the left dummy and the first stages of the row. It is rendered by `layout/render.py`.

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

Each stage holds one delay cell and the two tap inverters of its outputs. The force devices sit at the cell's ends and the tap inverters between them and the main devices, mirrored between the two halves.

## Stage grid

| Layer | Use |
|---|---|
| Metal1 | rails at the bottom (vss) and top (vdd), devices, and three tracks between the rows for the keeper gates and the inputs |
| Metal2 | bias buses (vp_ring, vp_li, vp_lq above the pMOS row; vn_ring, dac_i, dac_q below the nMOS row), the force line of r0, and the vertical pins of every input and output |
| Metal3 | ten link tracks between the bias bands |

Every input and output pin runs over the whole track range on Metal2, whichever track its link uses, so that every stage output carries the same drawn metal. The dummy stages keep the main devices of a stage with contacts in place of the shared nodes, and every node tied to its own rail, so LVS drops them.

## Junction areas

The delay cell's devices carry `as`, `ad`, `ps` and `pd` from Magic's extraction of the drawn cell. Shared diffusion is split between the two devices as Magic splits it.

## Status

The delay cell alone, and the ring and both lines with their limiters, taps, start force and drivers, are DRC clean and match their schematic (560 devices after parallel fingers are merged, 606 drawn transistors). The tuning cell is not drawn, so the core's LVS and extraction are open and its bias buses end at the row. The row is 509 um long and 9.6 um high (4,883 um2).
