# Core layout

The core is drawn by `layout/core.tcl`, a Magic script that paints every shape from a few procedures and writes `build/layout/core.gds`. Every device size comes from the tables at the top of the script, named as in `xschem/delaycell.sch`, `spice/ring.spice`, `spice/line.spice` and `xschem/tuning.sch`. The stage's columns, the row grid, the stage pitch, the limiter and the tuning cell's blocks all follow from those tables, so a change of the schematic's sizes is a change of the tables alone. `make layout` builds the GDS and runs DRC (the kit's KLayout deck) and LVS through `signoff/core.toml`, and `make pex` extracts the capacitance to `build/extracted/core.spice`. The schematic that LVS reads is `build/spice/core.spice` without its `cparasitic` wire loads, written by make as `build/layout/core.spice`.

![the core with the tuning cell below the stage rows](core_layout.png)

The picture shows the whole core, the four stage rows above and the tuning cell below. It was made with `python3 layout/render.py build/layout/core.gds doc/core_layout.png -135,-47,132,32 1600x473`.

## Floorplan

The stages sit in four rows, each six stages between two dummies. Neighbouring rows are flipped, so that each pair shares a rail. Line I and line Q sit side by side between the two halves of the ring, mirrored about the vdd rail they share, so a gradient across the rows reaches both lines alike and stage k of one line sits next to stage k of the other. Both lines run left to right, as does the ring's first half. The ring's second half runs right to left and is the only row mirrored in x, so that each of its links also runs from an output to the next input over one pitch.

| Row (from the top) | Left end | Positions 0 to 5 | Right end |
|---|---|---|---|
| ring, first half | start force inverter | r0 to r5 | |
| line I | limiter | stages 0 to 5 | |
| line Q | limiter | stages 0 to 5 | |
| ring, second half | | r11 to r6 | |

Every row has a dummy stage at position -1 and at position 6. The dummies keep the main devices of a stage with contacts in place of the shared nodes and every node tied to its own rail, so LVS drops them. The quad drivers of each line sit in the buffer slots of its stage 5. The tuning cell sits below the rows and its columns rise on metal4 over the left dummies.

## Stage

A stage's main devices form one pMOS and one nMOS row on common columns: starve device, inverter, the output contact, keeper, keeper's starve device and the middle rail contact, then the same mirrored for the other side. Each column is as long as the longer of its pMOS and nMOS device, and a shorter gate is centred in it. Outside the main devices each side holds the tap inverter, a slot for a tap buffer and the start force device, with diffusion contacts 0.51 um apart. At the present sizes the stage pitch is 19.13 um.

The row grid is derived from the widest device of each type in the stage, the tap inverter, the buffer and the start force inverter. The nMOS row is centred 0.55 um plus half that width above the nMOS gate contacts, and the keeper and input tracks, the nwell edge, the pMOS row, its gate contacts, the p bias bus and the vdd rail follow upwards at fixed spacings. At the present sizes a row is 8.05 um high and the row pitch is 7.55 um.

Every edge is placed on the nearest point of the 5 nm grid, halves downwards, so a centred width of an odd number of grid steps (0.395 um, for example) keeps its size. When a row is so tall that a dummy's metal1 plate and the next row's would join across their vss rail into more than 10 um of wide metal1, the dummy's nMOS gates are contacted on the y_n keeper track in place of the input track, which keeps the plates lower.

| Layer | Use |
|---|---|
| Metal1 | rails at the bottom (vss) and top (vdd), devices, and three tracks between the device rows: the y_n keeper track, the inputs and the y_p keeper track |
| Metal2 | one bias bus above the pMOS row (vp_ring, vp_li or vp_lq) and one below the nMOS row (vn_ring, dac_i or dac_q), the force line of r0, the output straps, the input stubs and the buffer feeds |
| Metal3 | stage links, the p side above the nMOS row and the n side below the pMOS row, and a shield over every rail |
| Metal4 | padding spurs, a shield over every rail, and the tuning cell's columns |
| Metal5 | the columns of the ring's turns |

Every output is picked up on its drain strap and every input by a short metal2 stub from its gate track, and each link runs straight along its row from one stage to the next. Metal3 and metal4 over every rail, joined to it at three points along the row, keep the links and spurs of neighbouring rows from coupling to each other. Line I and line Q couple by 0.03 fF in all; without the metal3 shield and before padding they coupled by 0.96 fF.

## Limiter

Each line's limiter sits at the left end of its row, in the row's own grid, and is drawn from its table in `layout/core.tcl`. A finger wider than the row's devices of its type is drawn as strips side by side, so the limiter never sets the row height. The pair's strips are kept 0.2 um narrower than the row, so that the gate lines above them clear the contacts.

| Row | Devices, left to right |
|---|---|
| pMOS | tail ML0 (8 fingers of 1.2 um), pair ML1 and ML2 as A B B A (each finger as four strips of 1 um, 16 gates of 1 um), loads ML5 and ML7 (4 fingers of 1.2 um each) about a shared vdd contact |
| nMOS | diodes ML3 and ML4 (two strips of 0.6 um each) about a shared vss contact under the pair, sinks ML6 and ML8 (two strips each) under the load drain that carries their output |

The pair's A gates are joined on metal1 just above the row and its B gates 0.5 um higher. Three metal2 tracks of the limiter's own run between the device rows: db and the load drains, the tail, and da. The diodes are placed so that db's drain sits right under a db contact of the pair and da's drain is clear of every pair contact, as near the pair's centre as that allows. ML6 takes da from the da track through a gate contact between the rows, and ML8 takes db on metal2 below the nMOS row. The outputs rise on metal2 to the link tracks at the load drains nearest each other, 4.9 um apart.

With both links starting at their own pickups lim_n carried 0.24 fF more than lim_p, although lim_p's link is the longer, so lim_p's link starts in a dead end 4 um long (`lim_spur`, set from the extraction). With it the two outputs differ by 0.01 fF. The limiter is 63.4 um long, and together with its 2.6 um gap to the left dummy it lengthens the rows to 220.0 um, which still ends inside the tuning cell's width.

## Turns and padding

The ring's two turns cross both lines. Each side of a turn runs along its own link track in the two ring rows to a column on metal5. At the right end r5 drives r6 uncrossed: the y_n column stands on r5's output and the y_p column 2.5 um to its right, because closer columns couple more than the longer track adds. At the left end the ring is crossed (s11_n to a_p of r0, s11_p to a_n), with each column 0.6 um left of r0's input. The columns cross stage 0 and stage 5 of both lines at the same places, so the outputs of those stages couple 0.09 to 0.12 fF to the ring, the same in line I and line Q.

A turn carries more wiring than a link in a row, so every other output is padded to the longest turn (r5's y_p). Each gets a dead-end spur on metal4 that leaves its output pin and runs along its own link over the row's bias bus. The script computes each spur from the output's drawn track lengths and a few offsets taken from the extraction: the y_n side's own straps, the ends of each turn, the next stage's input that a line end lacks, and the tap feed and buffer that a line stage without buffers lacks. The last stage of each line drives a link to an input pad on the dummy and is padded like the others. Without the spurs the outputs in the rows carry 5.10 to 5.42 fF and the turns up to 6.39 fF.

## Taps and buffers

Every ring stage drives a tap inverter on each output, and each tap inverter drives a buffer pair of 1u and 0.5u by 0.13u, the size of the lines' quad drivers. The buffers sit in the stage's slots between the tap inverter and the start force device, with the output outwards, and are fed on metal2 from the tap output. Their outputs are the core's ports `tap0_p` to `tap11_n`, labelled on metal2 on the output straps (tap6 is the former `ring_p` and `ring_n`). Stages 0 to 4 of the lines leave their slots empty.

The tap inverter outputs carry 1.33 to 1.36 fF of wiring and the buffer outputs 0.88 to 0.90 fF. The four of each that face a dummy at a row end (t0_p, t6_p, t5_n, t11_n and their buffers) carry 0.06 to 0.08 fF less.

## Tuning cell

The tuning cell sits below the stage rows, on both sides of a group of metal3 columns under the left dummies. The masters are on the left, under the left ends of the rows and beyond them, and the tuning units, their resistors and the DAC diode are on the right, under the first stages. Each block holds two device rows that face one metal2 channel, with one track for each net of each row, and the tracks of a net meet on its column. A net used on both sides has a column on each, and the two are joined on metal4 just below the rows. The columns of the external nets turn onto metal4 below the rows and rise over the left dummies: vss and vdd to every rail of their net, vp_ring and vn_ring to the buses of both ring rows, vp_li and dac_i to line I, vp_lq and dac_q to line Q, and en to the gate of the start force inverter.

| Block | Contents |
|---|---|
| pMOS masters | MP0 (four units), MP1, MP2, MP3, MP4, MP5 and MP7 in two rows of five, with MP6, MPB and MPK beside them |
| nMOS masters | MN5, MN1, MN3, MN0, MN4, MN2 and MNB in one row, MCB, MC2, MC4, RR, RK and RG in the other |
| tuning units | MT0 to MT3, MTR, MTK and the enable switches MEN, MENR and MENK in one row, RT0 to RT3 in the other |
| DAC diode | MN6, 16 units of 1 by 60 um, two to a strip about a shared drain, in eight strips |

In the pMOS group the ring's four diode units take the corners and MP7 and MP1 the centre. The line copies MP2 and MP4 are point-symmetric about the centre, as are the line diodes MP3 and MP5. In the nMOS row the diode and copy of line I (MN1, MN2) and those of line Q (MN3, MN4) are both centred on the ring's diode MN0. Every transistor is drawn as one finger of the schematic's size (the widest is 4.8 um), all with the same orientation.

The rppd resistors are straight bars 0.5 um wide, with heads drawn as the kit's PCell draws them with `bar 0`. Magic writes them without EXTBlock (111/0), so `layout/extblock.py` adds it over each resistor's poly, 0.18 um beyond, once Magic has written the GDS.

## Junction areas

The delay cell's devices carry `as`, `ad`, `ps` and `pd` from Magic's extraction of the drawn cell, which the script writes alone as `build/layout/delaycell.gds` (`extract all` and `ext2spice` on that cell). Shared diffusion is split between the two devices as Magic splits it.

## Status

`signoff run signoff/core.toml --only drc,lvs -j 1` finds the core DRC clean, and LVS matches 659 devices and 42 ports with the dummies dropped. The drawing holds 849 devices: 842 transistors, of which 128 sit in the eight dummy stages and 80 in the two limiters, and 7 rppd. The core's bounding box is 263.9 by 78.3 um (20,662 um2, read from `build/layout/core.gds`), of which the stage rows take 220.0 by 30.7 um. The tuning cell grew by 1.8 um in height when the DAC bias mirror MP6 was widened from 4.8 to 6.6 um. `make pex` gives 1,982 fF of wiring capacitance.

`python3 layout/stage_caps.py`, run after `make pex`, prints the wiring capacitance on every stage output of `build/extracted/core.spice`, tap inverter input and link included, and the mean of each chain.

| Outputs | Mean | Lowest | Highest |
|---|---|---|---|
| ring | 6.471 fF | 6.45 fF | 6.53 fF |
| line I | 6.492 fF | 6.47 fF | 6.56 fF |
| line Q | 6.492 fF | 6.47 fF | 6.56 fF |

| Limiter outputs | lim_p | lim_n |
|---|---|---|
| line I | 5.56 fF | 5.56 fF |
| line Q | 5.60 fF | 5.61 fF |

The tables were also drawn with a trial delay cell (MIP 0.8/0.4, MIN 0.5/0.4, MKP 0.4/0.4, MKN 0.3/0.4 and every starve device twice as wide), in a copy of the script, against a copy of `xschem/delaycell.sch` with the same sizes. That drawing is DRC clean and matches, and its stage outputs carry 7.53 to 7.66 fF (ring mean 7.559 fF, each line 7.596 fF). It was made with an earlier limiter.

A second candidate delay cell (MSP 1.67/2, MIP 0.6/0.26, MIN 0.3/0.26, MSN 1.58/3.8, MKSP 0.42/2, MKP 0.3/0.26, MKN 0.3/0.26, MKSN 0.395/3.8, the rest as today) was drawn the same way with the present script and limiter. It is DRC clean and LVS matches 659 devices and 42 ports. Its rows are 9.5 um high, the core is 325.6 by 82.3 um (26,800 um2), and its stage outputs carry 7.92 to 8.22 fF (ring mean 8.006 fF, line I 8.027 fF, line Q 8.026 fF) with the padding offsets left as they are for the present cell. Its limiter outputs carry 6.20 and 6.53 fF in line I, because `lim_spur` was not set again for it.

The ring's frequency on this extraction has not been measured, and no bench has been run on it.
