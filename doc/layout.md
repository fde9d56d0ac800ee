# Core layout

The core is drawn by `layout/core.tcl`, a Magic script that paints every shape from a few procedures and writes `build/layout/core.gds`. `make layout` builds the GDS and runs DRC (the kit's KLayout deck) and LVS through `signoff/core.toml`, and `make pex` extracts the capacitance. The schematic that LVS reads is `build/spice/core.spice` without its `cparasitic` wire loads, written by make as `build/layout/core.spice`. `make check` builds both files before it runs the configurations.

![the core with the tuning cell below the stage rows](core_layout.png)

The picture shows the whole core, the four stage rows above and the tuning cell below. It is rendered by `layout/render.py`.

## Floorplan

The stages sit in four rows of pitch 16.97 um and height 9.4 um. Neighbouring rows are flipped, so that each pair shares a rail. From the top, the rows hold line I, the ring's first half (r0 to r5, left to right), the ring's second half (r6 to r11, right to left) and line Q (right to left). Stage k of line I sits above r_k and stage k of line Q below r(6+k), so a gradient across the rows reaches each line and its half of the ring alike, and a gradient along the rows reaches all three chains alike because each of them covers all six positions. The second ring row and line Q are mirrored in x, so that every link runs from an output to the next input over one pitch.

| Row (from the top) | Left end | Positions 0 to 5 | Right end |
|---|---|---|---|
| line I | limiter | stages 0 to 5 | quad drivers |
| ring, first half | start force inverter | r0 to r5 | |
| ring, second half | | r11 to r6 | ring buffers |
| line Q | quad drivers | stages 5 to 0 | limiter |

Every row has a dummy stage at position -1 and at position 6. The tuning cell sits below the rows, from 82 um left of them to just past the right dummies, with its columns rising on metal4 over the left dummies.

The plan's single row, with the three chains interleaved (ring, line I, ring, line Q), was given up. In one row each link spanned four pitches on packed metal3 tracks, and every output carried 22 to 34 fF of wiring, which slowed the ring from 9.78 MHz to 1.20 MHz at Vtune 0.54 V. The dummies at the chain ends, the mirrored return half of the ring, the equal load on every stage output and the common-centroid masters are kept.

## Stage grid

| Layer | Use |
|---|---|
| Metal1 | rails at the bottom (vss) and top (vdd), devices, and three tracks between the device rows: the y_n keeper track at 3.95 um, the inputs at 4.6 um and the y_p keeper track at 5.25 um |
| Metal2 | one bias bus above the pMOS row (vp_ring, vp_li or vp_lq) and one below the nMOS row (vn_ring, dac_i or dac_q), the force line of r0, the output straps and the input stubs |
| Metal3 | stage links, the p side at 3.7 um and the n side at 5.9 um |
| Metal4 | the tuning cell's columns, and one side of each ring turn |
| Metal5 | feeds from the tap inverters to the ring buffers and quad drivers |

Every output is picked up on its drain strap and every input by a short metal2 stub from its gate track, and each link runs straight along its row from one stage to the next. The two sides of a row are 2.2 um apart, so the links of one stage couple little to each other.

The two turns of the ring pass through the vss rail that the ring rows share. At the right end r5 drives r6 directly below it. At the left end the ring is crossed (s11_n to a_p of r0, s11_p to a_n), which the x mirror of the second row keeps as short as the other turn. One side of each turn runs on metal3 and the other on metal4, so the two sides can cross. The turns are padded with dead-end spurs, and the last stage of each line drives a link to a pad on the dummy that is carried 6 um further in place of the next stage's gate, so every output carries about what a link in a row carries.

The dummy stages keep the main devices of a stage with contacts in place of the shared nodes, and every node tied to its own rail, so LVS drops them.

## Tuning cell

The tuning cell sits below the stage rows, on both sides of a group of metal3 columns under the left dummies. The masters are on the left, under the left ends of the rows and beyond them, and the tuning units, their resistors and the DAC diode are on the right, under the first stages. Each block holds two device rows that face one metal2 channel, with one track for each net of each row, and the tracks of a net meet on its column. A net used on both sides has a column on each, and the two are joined on metal4 just below the rows. The columns of the external nets turn onto metal4 just above the tuning cell and rise over the left dummies to their rows: vss and vdd to every rail of their net, vp_ring and vn_ring to the buses of both ring rows, vp_li and dac_i to line I, vp_lq and dac_q to line Q, and en to the gate of the start force inverter.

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

The core is DRC clean and matches its schematic (615 devices after parallel devices are merged and the dummies dropped). It has 757 drawn devices: 750 transistors, of which 128 sit in the eight dummy stages, and 7 rppd. The core's bounding box is 275.3 by 81.7 um (22,492 um2), of which the stage rows take 193.2 by 36.1 um and the tuning cell 252.7 by 43.5 um. The extraction gives 1,779 fF of wiring capacitance.

`python3 layout/stage_caps.py` prints the wiring capacitance on every stage output of `build/extracted/core.spice`. Every ring and line stage output carries 4.88 to 5.12 fF (mean 4.95 fF), tap inverter input and link included. The limiter outputs carry 5.19 and 4.37 fF (line I, lim_p and lim_n) and 5.11 and 4.29 fF (line Q), because one limiter output sits 20 um further from its stage than the other.

On the extracted core at tt, with Vtune forced, the ring runs at 6.57 MHz at 0.54 V and at 25.38 MHz at 0.9 V, where the schematic runs at 9.78 and 38.69 MHz (the front-end ring deck of `python/qshift/frontend.py`, 1.5 us, run by hand). The corners have not been run on the extraction.

The core has no `layout` key in `signoff/qshift.toml` yet, so every bench still simulates its schematic with the estimated wire loads of 2 fF on each stage output. The core's own row, the extracted ring over the tuning window, is not written.
