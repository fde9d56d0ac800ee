# Core layout

The core is drawn by `layout/core.tcl`, a Magic script that paints every shape from a few procedures and writes `build/layout/core.gds`. Every device size comes from the tables at the top of the script, named as in `xschem/delaycell.sch`, `spice/ring.spice`, `spice/line.spice` and `xschem/tuning.sch`. The stage's columns, the row grid, the stage pitch, the limiter and the tuning cell's blocks all follow from those tables, so a change of the schematic's sizes is a change of the tables alone. `make layout` builds the GDS and runs DRC (the kit's KLayout deck) and LVS through `signoff/core.toml`, and `make pex` extracts the capacitance to `build/extracted/core.spice`. The schematic that LVS reads is `build/spice/core.spice` without its `cparasitic` wire loads, written by make as `build/layout/core.spice`.

![the core with the tuning cell below the stage rows](core_layout.png)

The picture shows the whole core, the four stage rows above and the tuning cell below. It was made with `python3 layout/render.py build/layout/core.gds doc/core_layout.png -240,-50,272,36 1600x269`.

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

A stage's main devices form one pMOS and one nMOS row on common columns: starve device, inverter, the output contact, keeper, keeper's starve device and the middle rail contact, then the same mirrored for the other side. Each column is as long as the longer of its pMOS and nMOS device. A shorter inverter or keeper gate is centred in its column, while a shorter starve gate (MSP and MKSP, 2 um in columns of 5.4 um) is set against the shared node, so that the extra diffusion lies on the rail side and the starved node keeps its small junction. Outside the main devices each side holds the tap inverter, a slot for a tap buffer and the start force device, with diffusion contacts 0.51 um apart. At the present sizes the stage pitch is 33.25 um.

The row grid is derived from the widest device of each type in the stage, the tap inverter, the buffer and the start force inverter. The nMOS row is centred 0.55 um plus half that width above the nMOS gate contacts, and the keeper and input tracks, the nwell edge, the pMOS row, its gate contacts, the p bias bus and the vdd rail follow upwards at fixed spacings. At the present sizes a row is 8.92 um high and the row pitch is 8.42 um.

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
| pMOS | tail ML0 (8 fingers of 1.2 um), pair ML1 and ML2 as A B B A (two fingers of 16 um each, every finger as eleven strips of 1.45 to 1.455 um, 44 gates of 0.5 um), loads ML5 and ML7 (4 fingers of 1.2 um each) about a shared vdd contact |
| nMOS | diodes ML3 and ML4 (three strips of 0.9 um each) centred under the pair, sinks ML6 and ML8 (three strips each) from the load drain that carries their output, ML6 towards the left and ML8 towards the right |

The pair's A gates are joined on metal1 just above the row and its B gates 0.5 um higher. Three metal2 tracks of the limiter's own run between the device rows: db and the load drains, the tail, and da. The pair's contacts are 0.94 um apart, so no diode drain can rise on metal1 clear of them. Each diode drain therefore rises on metal3 to its own track (da or db), and the gates of each diode and of each sink are joined by a poly bar below the nMOS row, which passes under the source contacts' metal1. ML6 takes da from the da track through a gate contact between the rows, and ML8 takes db on metal2 below the nMOS row. A sink drain away from the load's pickup joins the output's metal2 track between the rows. The outputs rise on metal2 to the link tracks at the load drains nearest each other, 4.9 um apart.

With both links starting at their own pickups lim_n carries 0.64 fF more than lim_p, although lim_p's link is the longer, so lim_p's link starts in a dead end 14.2 um long (`lim_spur`, set from the extraction). With it the two outputs of each limiter carry the same load to within 0.01 fF. The limiter is 82.1 um long, and together with its 2.6 um gap to the left dummy it lengthens the rows to 351.3 um.

## Turns and padding

The ring's two turns cross both lines. Each side of a turn runs along its own link track in the two ring rows to a column on metal5. At the right end r5 drives r6 uncrossed: the y_n column stands on r5's output and the y_p column 2.5 um to its right, because closer columns couple more than the longer track adds. At the left end the ring is crossed (s11_n to a_p of r0, s11_p to a_n), with each column 0.6 um left of r0's input. The columns cross stage 0 and stage 5 of both lines at the same places, so the outputs of those stages couple 0.03 to 0.13 fF to the ring, the same in line I and line Q.

A turn carries more wiring than a link in a row, so every other output is padded to the heaviest turn (r5's y_n). Each gets a dead-end spur on metal4 that leaves its output pin and runs along its own link over the row's bias bus. The script computes each spur from the output's drawn track lengths and a few offsets taken from the extraction: the y_n side's own straps, the ends of each turn, the next stage's input that a line end lacks, the tap feed and buffer that a line stage without buffers lacks, and r0's y_p, which the extraction finds 0.11 fF lighter than the other links. The last stage of each line drives a link to an input pad on the dummy and is padded like the others. Without the spurs the outputs carry 6.91 to 8.27 fF, the turns the most. A spur adds 0.14 to 0.18 fF for its jog and vias and 0.088 fF per um, so an output less than about 0.2 fF below the reference is left unpadded (r5's y_p).

## Taps and buffers

Every ring stage drives a tap inverter on each output, and each tap inverter drives a buffer pair of 1u and 0.5u by 0.13u, the size of the lines' quad drivers. The buffers sit in the stage's slots between the tap inverter and the start force device, with the output outwards, and are fed on metal2 from the tap output. Their outputs are the core's ports `tap0_p` to `tap11_n`, labelled on metal2 on the output straps (tap6 is the former `ring_p` and `ring_n`). Stages 0 to 4 of the lines leave their slots empty.

The tap inverter outputs carry 1.39 to 1.41 fF of wiring and the buffer outputs 0.90 to 0.93 fF. The four of each that face a dummy at a row end (t0_p, t6_p, t5_n, t11_n and their buffers) carry 0.06 to 0.12 fF less.

## Tuning cell

The tuning cell sits below the stage rows, on both sides of a group of metal3 columns under the left dummies. The masters are on the left, under the left ends of the rows and beyond them, and the tuning units, their resistors and the DAC diode are on the right, under the first stages. Each block holds two device rows that face one metal2 channel, with one track for each net of each row, and the tracks of a net meet on its column. A net used on both sides has a column on each, and the two are joined on metal4 just below the rows. The columns of the external nets turn onto metal4 below the rows and rise over the left dummies: vss and vdd to every rail of their net, vp_ring and vn_ring to the buses of both ring rows, vp_li and dac_i to line I, vp_lq and dac_q to line Q, and en to the gate of the start force inverter.

| Block | Contents |
|---|---|
| pMOS masters | MP0 (nine units), MP1 (six units), MP2, MP4 and MP7 (two halves each), MP3 and MP5 in two rows of eleven, with MP6 and MPK beside one row and the ninth MP0 unit and MPB beside the other |
| nMOS masters | MN0 (six units), MN1, MN3, MN2 and MN4 in one row, MN5, MNB, MCB, MC2, MC4, RR, RK and RG in the other |
| tuning units | MT0 to MT8, MTR, MTK and the enable switches MEN (three parts), MENR and MENK in one row, RT0 to RT8 in the other |
| DAC diode | MN6, 16 units of 1 by 60 um, two to a strip about a shared drain, in eight strips |

The two rows of pMOS masters are point-symmetric about their centre. The ring's diode units MP0 take the corners, MP7's halves the centre, and MP0 and MP1 are each common-centroid with it, except for the ninth MP0 unit beside the array. The halves of the line copies MP2 and MP4 sit crosswise, so both are common-centroid, and the line diodes MP3 and MP5 are point-symmetric. In the nMOS row line Q's diode and copy (MN3, MN4) are those of line I (MN1, MN2) moved by one place, so a gradient along the row shifts both mirror ratios alike, and both pairs are centred on the ring's units MN0, two at each end and two in the middle. A bus instance of the schematic is drawn as its units, and a device whose table entry has a third figure (MP2, MP4, MP7, MEN) is split into that many equal parts, so that no row is deeper than 4.8 um except for MP6 (6.6 um). All transistors have the same orientation, and the script stops if a device is drawn a number of times other than its units times its parts.

The rppd resistors are straight bars 0.5 um wide, with heads drawn as the kit's PCell draws them with `bar 0`. Magic writes them without EXTBlock (111/0), so `layout/extblock.py` adds it over each resistor's poly, 0.18 um beyond, once Magic has written the GDS.

## Junction areas

The delay cell's devices carry `as`, `ad`, `ps` and `pd` from Magic's extraction of the drawn cell, which the script writes alone as `build/layout/delaycell.gds` (`gds read`, `extract all` and `ext2spice` on that cell). Shared diffusion is split between the two devices as Magic splits it. The starve devices' sources (MSP 6.30 pm2, MKSP 1.52 pm2) are large because the pMOS columns are as long as the 5.4 um nMOS gates, and they are tied to vdd.

## Status

`signoff run signoff/core.toml --only drc,lvs -j 1` finds the core DRC clean, and LVS matches 684 devices and 42 ports with the dummies dropped and parallel devices merged. The drawing holds 943 devices: 931 transistors, of which 128 sit in the eight dummy stages and 144 in the two limiters, and 12 rppd. The core's bounding box is 507.6 by 82.2 um (41,740 um2, read from `build/layout/core.gds`), of which the stage rows take 351.3 by 34.2 um. The tuning cell reaches 116 um beyond the rows' left end and 41 um beyond their right end. `make pex` gives 3,505 fF of wiring capacitance.

`python3 layout/stage_caps.py`, run after `make pex`, prints the wiring capacitance on every stage output of `build/extracted/core.spice`, tap inverter input and link included, and the mean of each chain.

| Outputs | Mean | Lowest | Highest |
|---|---|---|---|
| ring | 8.355 fF | 8.30 fF | 8.42 fF |
| line I | 8.360 fF | 8.33 fF | 8.41 fF |
| line Q | 8.359 fF | 8.33 fF | 8.41 fF |

| Limiter outputs | lim_p | lim_n |
|---|---|---|
| line I | 7.55 fF | 7.55 fF |
| line Q | 7.60 fF | 7.60 fF |

The ring's frequency on this extraction has not been measured, and no bench has been run on it.
