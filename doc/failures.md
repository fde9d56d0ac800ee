# Design failures

Each entry gives what failed, its cause and the fix. Entries are kept in the order they were met.

## Delay cell latched in a common-mode state under force
The ring's force device first pulled only y_n low. The 24-inversion loop then settled with y_p low as well, a common-mode state that never oscillates. A second force device (nMOS from vdd, gate on force) now lifts y_p, so the forced state is differential.

## Delay-cell keepers stalled the stage
With the keepers on the inverter's own starve nodes, the keeper current equalled the pull current and the stage stalled. The keepers now have their own starve devices at a quarter of the inverter current.

## Stage-to-master mirror ratio drifted over corners
Starve devices at l=1u against masters at l=5u gave ratios of 1.28 (tt) to 1.8 (ss, pMOS side). Stages now use l=2u with the masters' W/L scaled, which holds the ratio within 5%.

## Wide single-finger devices mirror wrongly
A single-finger 63.5u DAC bias diode gave 1.7 uA where 8 uA was expected, and a single-finger 30u pMOS tail gave 4.6 uA for 15 uA. Wide devices are now split into fingers of the reference's width (ng=16 for the DAC diode, fingers of 2u for pMOS tails).

## Ring operating point failed from an ideal DC supply
A ring started from an ideal DC supply failed its operating point. Benches ramp the supply or start with en low, which forces stage 0 during the operating point.

## PFD false DN pulses and missed edges
The dynamic node of the TSPC stage leaked high after reset at ff_hot, and a slow feedback edge could be missed. Weak keepers on the dynamic and latch nodes and input buffer inverters fixed both.

## Knee hold too weak to start the loop
The knee replica supplies only 0.3 uA, so C1 sat near 0 V when en rose and the ring never started. A follower in the loop filter, on only while en is low, now charges C1 to the knee.

## Timestep too small at vdd in the lock bench
A 1 ohm supply resistor in the lock bench stopped the transient. The supply is now driven directly by its ramp source.

## Gilbert cell compressed 13% at 300 mV
A w=4u quad set the input pair's drains near 0.6 V, leaving the pair about 0.15 V. A w=10u quad brought compression to about 6%.

## First common-mode loop had 1.8 dB of loop gain
Its pMOS injectors could not turn off, because the amplifier's output cannot rise above its tail node. The loop now sinks current with nMOS devices on 10 kOhm loads.

## Common-mode loop gain read -101 dB at ss_cold
Breaking the loop with a large L and C made the operating point fall back to a transient one. The bench now closes the loop for the operating point and opens it with alter at that DC value.

## Cell B's tail switch disturbed vbp at calibration exit
The tail gate's charge landed on vbp when cal fell, and recovery through the 1 uA reference took 800 ns and disturbed every vbp user. Cell B now has its own 4 uA bias diode fed from vbn.

## Wrong kit's symbols in netlists
The machine's environment names another kit in PDK, and the Makefile's `PDK ?=` kept it, so xschem found no symbols and a failed netlist stayed behind with 'IS MISSING' lines. The Makefile now forces PDK, deletes a failed target and rejects a netlist with a missing symbol.

## Timestep too small on vbp at ff_hot
The mixer bench stopped at ff_hot after a reset. About 200 fF on vbp and vbn fixed it, so the top level carries a cap_cmim of 216 fF on each.

## Comparator offset sigma 3.3 mV
A larger preamp pair, 60 kOhm loads and longer latch devices brought it to 1.6 mV, at the cost of data margin (62 to 54 mV at tt) and bandwidth (95 MHz).

## DAC gain 35% high at tt
The 4u/15u units ran in deep weak inversion, where their current rose 24% between 0.1 V and 0.5 V of drain voltage, and their diode sat at about 0.1 V (36 mV at ff_hot). The DAC bias mirror was also far narrower than its master. Units and diode are now 1u/60u, the diode built from 16 unit devices, and the bias mirror has its master's width.

## Span at 10 MHz lost about 20 degrees to the line's fixed delay
The limiter output slewed slowly on the 10 MHz tone (4.2 ns), and stage 0 was 1 ns slower than the rest. The limiter now runs at twice the current with shorter loads (2.5 ns).

## DAC DNL 0.46 LSB at code 64
Bit 6 passed 64 units through one narrow switch, so its unit drains sat lower than the other bits'. Switch widths now scale with the bit weight, which gives 0.02 LSB at nominal DC. The dac bench has not been rerun with mismatch since.

## Operating point of the core failed with one ring output held
Holding only s0_n left Newton's method stuck. Benches now hold both outputs of ring stage 0 at the operating point, and the tones start away from zero so that no limiter sits balanced.

## Trim span above 90 degrees is 15.4 degrees at ff_hot
At the 2.5 MHz tone and code 0 the line delays 105.4 degrees of the ring period at ff_hot, against 118.8 at tt and 134.1 at ss_cold. The cause is the line's nMOS-to-pMOS mirror in the tuning cell. MN2 copies the line's nMOS diode MN1 into the pMOS diode MP3, so its drain sits at vp_li (0.96 V at ff_hot) while MN1's sits at vn_li (0.17 V). A long nMOS in weak inversion gains current with drain voltage, so at the 2.5 MHz tuning point the line's pMOS starve current was 1.16 times its nMOS current at tt and 1.22 times at ff_hot, and the line ran fast. The ring has no such mirror, because its nMOS diode is fed by a pMOS (ratio 1.01). Leakage through the DAC's off switches was ruled out: at code 0 the DAC adds 0.4 nA to a line current of 272 nA at ff_hot.

A cascode on MN2 and MN4, biased from a quarter-size replica of MN1 and the cascode, holds their drains near vn_li and brings the ratio to 1.02. With it, on a tuning cell that still had the first-cut loop, code 0 at 2.5 MHz delays 125.1 degrees at ff_hot and 126.0 at tt, and span_plus reads 35.1, 36.0 and 44.3 degrees at ff_hot, tt and ss_cold. The cascode's bias now hangs on the line masters' node (vp_master), not on the ring's.

## Lock at 10 MHz too slow
C1 must slew from the knee to about 0.55 V. The PFD's up duty falls as the ring approaches the reference, so the approach slows near the end (about 0.7 MHz/us); the ring was at 5.5 MHz 4.6 us after enable. A pump boost that drove the filter through R1 kicked Vtune by about 0.3 V and made the ring slip cycles, so it was removed; a boost must reach C1 directly. Not fixed; listed as open.

## A loop zero near the crossover rang for 18 us
With R1 cut to 50 kOhm to put the crossover at f_ref/12, the loop rang at about 250 kHz at the 2.5 MHz reference. R1 went back to 74 kOhm.

## Ring bench aborts at ff_hot
The stopped-ring steps of the ring bench stop with timestep too small on node en at ff_hot. Not fixed; listed as open.

## Whole-circuit operating point failed
With the tones starting at zero, a limiter sat balanced at the operating point and the lines' keepers left it metastable, so gmin and source stepping failed and the transient operating point left the ring stalled. Benches now start the tones away from zero and hold both outputs of ring stage 0 with .ic, with en high from the start.

## Line-delay deck's operating point fails at ss_cold
In the prbs40 bench at ss_cold (tuning voltage 0.634 V), every operating-point method failed and the transient operating point stopped with timestep too small at xcore.vp_ring, so the bench ended before its PRBS run. Removing blocks one at a time from the deck at ss_cold found the cause: with the averager and comparator removed the operating point converged, with the comparator alone removed it still failed. In data mode the averager's input and output switches are both off, so its two RC sections (ap, m1p, m2p and their n sides) were tied to nothing but off-device leakage, which at -20 C on slow devices leaves the matrix nearly singular. Each input now has a weak hold device (0.15u/20u, about 1 MOhm) that is on in data mode, and the same deck converges at ss_cold.

## Loop unstable at a 10 MHz reference
The loop never settled at 10 MHz, even from its locked tuning voltage: PFD pulses of 13 to 27 ns every cycle and Vtune swinging 0.46 to 0.65 V. A 5 mV step of Vtune on the tuning cell and ring at tt showed the cause. The ring's bias node vp_ring carried about 3.4 pF (half of it the DAC master's 4.8u/40u gate, the rest the line masters and the 48 starve gates) on about 12 uS, a pole at 0.56 MHz at the 10 MHz point and 0.34 MHz at 2.5 MHz. With it the margin was -8 degrees at 10 MHz and 8 degrees at 2.5 MHz. The line and DAC masters now hang on their own node, driven by a replica of one tuning unit, and the ring master is four tuning units into four diodes, so its bias poles sit near 3 MHz. Icp is now I_ring/4 plus the floor, a 10 kOhm gate resistor keeps the tuning gates from acting as C2, and R1, C1 and C2 are 80 kOhm, 38.9 pF and 54 fF. The margin computed from the measured poles, Kvco and Icp is 45.6 and 45.3 degrees at 10 and 2.5 MHz at tt and 37 to 41 degrees at ff_hot. Started near its locked Vtune at 10 MHz, the loop now settles within 2.5 us at tt with pulses under 2 ns. The 2.5 MHz lock from the knee takes 16.9 us at tt, against 12.1 us before.

## dac bench ran past its time limit
The first dac bench measured line delay at all 128 codes in one 51.2 us transient, which could not finish within the bench's hour. It now steps only through the end codes and both sides of every carry of bits 3 to 6 (32 codes, 12.8 us), as the plan asks.

## Comparator trip point read the first clock edge
The trip deck's ramp started at zero, so the comparator decided high on the first clock and the measurement gave that edge rather than the trip point. When the comparator's initial state was high the bench found no rise at all and stopped. The ramp now starts 10 mV below zero.

## prbs10 stopped by a wall-clock limit
Both prbs10 runs at tt were stopped after one hour by the bench's own per-deck time-out while the machine ran 12 or more simulations on 8 cores, at about 30 of the roughly 100 CPU-minutes a run needs. The per-deck time-out is gone, because the sign-off tool already bounds each bench, and the prbs10 bench now has three hours.

## prbs operating point fell back to a transient one at ss_cold
At ss_cold and carrier phase 0, every operating-point method failed in the prbs40 deck, and ngspice took a transient operating point without a word. That one drops the .ic values, so Vtune started near 0 V instead of 0.634 V, the ring and both lines ran without current, and both lines' quad drives sat at 0 V for the whole run (68 errors). With the transient fallback switched off, the dump after the last gmin step marked two nodes as not converged, follower_tail and follower of the loop filter's knee follower. While en is high the follower's bias is off, and these nodes were held only by the leakage of off devices, a few femtoamperes at -20 C. Two minimum nMOS devices, on while en is high, now tie them to vss. With Vtune held at 0.6 V, they raise the filter's leakage from 0.24 to 0.52 nA at ff_hot and from 4.1 to 6.4 pA at tt, far below the pump current. The operating point then converges without the fallback at ss_cold, tt and ff_hot at both carrier phases, and the prbs deck keeps the fallback off so that a failed operating point stops the bench.

## Ring bench stops with timestep too small on node en
The ring bench stops in the 0.35 V step at tt and in the 0.25 and 0.30 V steps at ff_hot. The node named is not the cause. ngspice names the first node in matrix order that failed its convergence test, and en is the first node of the deck that no source holds: driven straight from its source, en dropped out and the same step stopped 0.14 ns later on vtune, and with zero-current probes placed ahead of the core the report followed whichever probe came first. Every stop came as a ring stage flipped while the ring ran near the knee (1 to 2.3 MHz), with the step control at 2 to 5 ns. The Newton iteration limit plays no part (itl4=100 gave an identical run). rshunt=1e12 lets the step complete, which points to a nearly floating node, but a 20 nA floor drawn from the ring's bias node vp_ring only moved the stop from 743.8 ns to 1207 ns. A 1 ns step limit lets the tt run complete but not the ff_hot run, and was not kept, because it steps round the fault. Not fixed; listed as open.

## Line phase read where both sides of a line are high
The front-end decks timed each line from the zero crossings of lo_p - lo_n. At every edge the rising side of a line crosses vdd/2 about 1.45 ns before the falling side at tt, so both sides sit high for that time and their difference crosses zero several times within it, at times set by integration error. The same deck read line Q at 73.8 degrees at gear with reltol=1e-4 and at 76.6 at 1e-5. Timing each side at vdd/2 and taking the midpoint makes the two settings agree within 0.13 degrees. The measurement code has it (pair_edges), but the front-end decks still use the difference, because with the midpoint the fitted code at tt moved from 59 to 63 and the prbs40 deck's operating point then failed at phase 45 (see below). The skew itself is still in the circuit: both quad devices of a pair are off for 1.45 ns at every edge. A larger driver nMOS (2.5u) cut it only to 1.28 ns and a cross-coupled pair on the outputs to 0.96 ns, because about 0.75 ns comes from the stages, whose rising output leads the falling one. Listed as open.

## cal search stepped the wrong way below the trip point
When the settled calibration output was below the comparator's trip point, the search computed its step from the wrong sign and moved one code at a time, so at tt it ended after ten codes (59 down to 49) with the output still 9 mV below the trip point and reported no crossing. The step now comes from the measured rise per code.

## Mixer bench read -13 degrees as a subtraction
ngspice's compose read "13 -13" as 13 minus 13, so the phase list lost an entry and the lateness list ran one case ahead of it. The two negative entries are now set one at a time. The bench also named a vector lt, which ngspice reads as the less-than operator.

## Whole-circuit operating point flips with small changes
With the transient fallback switched off, the prbs40 deck at tt failed its operating point in some versions and not in others: code 59 without the acquisition aid converged at both carrier phases, code 63 failed at phase 45, the aid with code 63 failed at phase 0, and a .nodeset on the PFD's outputs moved the failure from one phase to the other. Each failure ends in NaN node voltages after every rppd has reported voltages past its vmax, so the Newton steps run away before gmin or source stepping can hold them. Finer gmin and source steps (100 each) did not help. The cause is not yet found. This version keeps the combination that converges at all six corner and phase cases (code 59 at tt, no aid), and the acquisition aid is held back until the operating point is robust. Listed as open.


A later experiment on the prbs40 deck at tt found why the result flips. Newton's method from zero volts diverged to NaN in every deck of a grid of 20 (codes 59 and 63, phases 0 and 45, Vtune 0.50 to 0.58 V), also with the comparator, PFD, mixer, averager, pump and calibration source removed and with ideal resistors in place of every rppd, because the PSP and R3 models reach ngspice without voltage limiting. Every operating point therefore rests on gmin or source stepping, which reached it in all 20 decks (gmin stepping in 13) but not in the earlier failing versions. A .nodeset of every node from the same deck's converged point lets Newton converge directly; from a deck 4 codes or 45 degrees away it diverges again. Not fixed; a deck that starts from a supply ramp would need no continuation.
## Acquisition aid held back
An aid in the loop filter (a timer on each PFD pulse, its current scaled from a replica tuning unit and the pump current, and a boost of four pump currents into C1 while a pulse outlasts 13 ns at 10 MHz or 25 ns at 2.5 MHz) locked short decks of the ring and loop at tt in 7.7 us at 10 MHz, peaking at 11.6 MHz, and in 9.7 us at 2.5 MHz. A boost of six pump currents locked in 3.9 us but peaked at 12.4 MHz, because the UP current through R1 also steps Vtune. At ss_cold and 10 MHz it had not locked 10 us after enable, because C1 started 0.135 V under that corner's knee. The knee follower was too slow: 5.9 uA of tail slews the 38.9 pF of C1 at 0.15 V/us, and only the 0.5u nMOS half of the hold switch conducts at the knee (about 12 kOhm). Four times the follower's tail and a 2u hold switch brought C1 to within 4 mV of the knee at enable. With both, the loop at ss_cold frequency-locked 6.6 us after enable but was 2.45 ns out at 10 us, and at ff_hot it locked in 2.3 us but peaked at 12.39 MHz. The faster follower raises the filter's leakage at ff_hot from 0.77 to 2.75 nA. It also made the prbs40 deck's operating point fail at tt and phase 0. It is not in this version.

## calpath stopped in its search
The first calpath run at tt looked for the calibration output's sign change one code at a time from the fitted code (63), gave up after eight codes with the output still 16 mV below zero, and never reached its step decks. The crossing lies near code 40 (see the residual rows). The search now steps by the measured slope, as the cal bench does. Not yet rerun.

## calpath's search shadowed its own step function
The slope-stepping search that replaced calpath's one-code steps named its jump `step`, the same name as the function that runs one calibration step, so once the search had moved more than one code the bench would have called a number and stopped before its step decks. The search of cal and calpath is now one function, frontend.highest_above, with tests (tests/test_search.py), and neither bench keeps a copy. Its reach is eight codes a try, so a crossing 115 codes from the fit needs 16 tries; cal allows 10 and calpath 12, and both stop with an error beyond that. Not yet rerun on transistors.


## Operating point stalled on the lines' stages and on the PFD
With the tuning voltage and code found at tt (0.5417 V, code 60), the prbs40 deck's operating point failed at carrier phase 45: gmin stepping failed, and source stepping stalled at a supply of 0.24 V with line Q's stages 4 and 5 at mid-rail and unconverged. Each delay stage's cross-coupled keepers fold its DC transfer, so a continuation that carries a stage's input through its switching point meets a turning point where Newton's method cannot go on. The front-end deck, once it instantiated `qshift`, failed the same way in the PFD, with both latches at mid-rail at a supply of 0.61 V. The decks now hold each line's limiter output in the sign of its input, and the PFD's outputs low, through the operating point, as the ring's stage 0 already was. These are the states the circuit is in at that instant, so releasing them at the start of the transient moves nothing. With them, 18 operating points of the prbs40 deck (codes 4 either side of the found code, both phases, at tt, ss_cold and ff_hot) all converged by gmin stepping.

## Drawn ring eight times slower than the schematic
The first full drawing of the core passed DRC and LVS, but its extraction put 22 to 34 fF of wiring on every ring and line stage output, where the schematic estimates 2 fF. Each link ran four stage pitches in Metal3, and every pin ran the full height of the row in Metal2. With Vtune at 0.54 V the extracted ring ran at 1.20 MHz against 9.78 MHz on the schematic. Not fixed yet; the row must be redrawn with short links.

## Span below 90 degrees short at slow, hot and low supply
At the crossing of slow transistors, 85 C and 1.08 V the span below 90 degrees at the 10 MHz tone is 19.81 degrees against 20, because the limiter and quad driver are slowest there and the DAC's full scale (1.5 times the ring's current at code 127) cannot take the extra delay back. Not fixed yet; a full scale of 1.6 times would give about 23 degrees.

## Time-step collapse found
The stops named at node en, at xcore.vp_ring and at xbias.kick had one cause. When a time step spans most of a stage edge, Newton's method diverges, because the PSP models reach ngspice without voltage limiting, and ngspice starts every shorter retry from the diverged iterate, which holds NaN, so the step shrinks to about 1e-20 s. Near the knee a stage edge takes 10 to 20 ns and the step control let steps grow to 5 to 12 ns. The ring bench now bounds its step to a 300th of a ring period and starts from the unpowered circuit through its own force input, and it runs at tt, ss_cold and ff_hot without rshunt or .ic. The same bound lets gear at reltol=1e-3 match gear at 1e-4 within 0.01% of the ring period; the prbs and front-end decks still run at 1e-4 with a 0.5 and 1 ns bound.

## Acquisition aid rebuilt
The aid was rebuilt with a timer that either pump pulse resets, a threshold of about 6 ns at 10 MHz, a boost of three pump currents into C1 and the faster knee follower. Four pump currents reached 12.38 MHz at ff_hot, so the boost was cut to three. The lock bench on qshift locked at tt in 7.93 us at 10 MHz, and a short loop deck locked at ss_cold in 12.2 us at both references. Its operating-point grid then converged in 8 of 12 cases, the failures stalling in the PFD with both latches at mid-rail, and at ff_hot and 10 MHz the short deck stopped with timestep too small at 4.49 us on an ordinary ring edge, a stop that moved when the bias cell was placed last in the netlist. The aid is kept on commit 3d807bd and is not in this version until the prbs decks have run with it.

## Span below 90 degrees short on the extracted core
On the extraction the span below 90 degrees at the 10 MHz tone fell to 16.95 degrees at ss_cold (20.9 on the schematic), because the drawn stage loads slow the lines with the ring while the limiter and quad driver's fixed delay grows against the period. A scratch copy of the extraction with the DAC bias mirror MP6 at 5.4u in place of 4.8u (a full scale of 1.6 times the ring's current) gave 20.59 degrees at ss_cold and 27.0 and 27.54 at tt and ff_hot, with the span above 90 degrees unchanged. On the redrawn core, whose padded stages and larger limiter left 17.34 degrees at ss_cold, the full scale is now 1.1 times the ring's current (MP6 6.6u), which gives 30.45 degrees there with the span above 90 degrees unchanged (run N1 of the README).

## Match bench: operating point on a balanced limiter, and the DAC's slow start
The first line I against line Q deck started from the unpowered circuit. Its lines never switched within 800 ns, because the DAC's diode (16 units of 1 by 60 um) and the line masters charge from enable at a few uA: 3 us after enable vn_dac stood at 0.054 V against 0.246 V at the operating point. The deck now starts from the operating point with en high, and a 4 ns low pulse on en starts the ring through its force input. That operating point converged on the nominal circuit but failed on mismatch seed 1, because the tone started at zero, which balanced both limiters and held every line stage at its switching point. The tone now starts at its peak, and seed 1 converges by gmin stepping. The DAC's settling after enable is listed, because the search may start on lines that have not settled.

## Line I against line Q: attempt 1
On the first-cut drawn core the delay of line I less line Q at 10 MHz and code 64 had a sigma of 2.88 degrees over 20 seeds at tt, with 7 seeds outside 3 degrees (run I1). A split by device group on six seeds put 61% of the variance in the limiters, 19% in the line masters and 18% in the stages. A DC sweep of one limiter found 7.5 mV of input offset sigma from its 0.6 by 1 um nMOS loads, which run in weak inversion. The limiter was resized (loads 1.2 by 2 um, pair 8 by 1 um, twice the tail current) for 2.9 mV, and the lines were drawn side by side. The extracted sigma fell to 2.49 degrees, with 5 seeds outside 3 degrees (run I2), so the row is still missed. The stage and the masters keep their first-cut sizes; the next attempt resizes them, which needs the tuning cell redrawn.

## Line I against line Q: attempt 2
The stage, limiter and line masters were sized on the schematic from a one-sigma shift of each device's threshold, which found the limiter's nMOS loads and the stage's MSN the largest terms. The inverter and keeper devices were doubled in width and length, the nMOS starve devices made 5.4 um long, the limiter's pair made 32 by 0.5 um in weak inversion with 2.7 by 2.25 um loads, and the line masters 2.55 by 17 um and 7.2 by 16 um. The tuning cell grew to nine tuning units and six MP1 and MN0 units to drive the larger stage gates. The core was redrawn for it. On the extraction the sigma of line I less line Q is 0.69 degrees over 20 seeds and every seed lies within 1.15 degrees (run I3), so the row is met. The core's area doubled to 41,740 um2, mostly from the tuning cell.


## Front-end operating point failed at ss_cold on the redrawn core
In the clean-clone CI run on commit 9fe0b30, the front-end deck that fits the line code failed its operating point at ss_cold and code 96. With each line's limiter output held by .ic, dynamic gmin, true gmin and source stepping all failed, and ngspice silently went on from a transient operating point, which had dropped the holds and left the line bias elsewhere. Line Q then read 102.3 degrees at code 32 and 109.8 at code 96, the wrong way round, and the fit gave code 0. The same deck converged by gmin stepping without the limiter holds, at codes 32 and 96 at tt, ss_cold and ff_hot: each tone starts at its peak, which already decides the limiters. The front-end deck now holds only the ring's stage 0 and the PFD, and every deck run through the benches' own runner stops on a transient operating point instead of going on. The cure at the cause, a start from the unpowered circuit, is still to come for these decks (op_fragile).

## Ring bench: an operating point of the unpowered circuit that did not converge
In the clean-clone CI run on commit f79c66c (run C6 of the README) the sign-off tool noted that the ring bench's operating point at ss_cold converged only by ngspice's transient fallback. The bench starts from the unpowered circuit, but its tuning voltage (0.25 V through 10 kOhm) and its line inputs (0.40 and 0.30 V) were already applied at time zero, so the operating point was not all zeros, and gmin and source stepping failed on the extracted core. With those sources ramped with the supply, the operating point of the same deck converges at once. The ring bench now ramps them, and so does the core's own ring_top bench, whose line inputs were applied at time zero as well.

## Search could start on a DAC still coming up
The search logic holds code 64 from reset, and the DAC's bias (MN6, 16 units of 1 by 60 um, and the gates of the 127 units, about 60 pF) charges after `en` from MP6 at a fraction of a microampere. The only start the project named was 15 us after `en` (`make system`), where the DAC gives 58 to 64% of its final current at the 10 MHz point and 1 to 38% at the 2.5 MHz point (run W1), so the first decisions would read a DAC still settling. No bench had shown it, because every line and calibration deck started from the DAC's operating point and the one deck that started from `en` stopped 3 us after it. The bench `dac_settle` now reads the time to half an LSB at code 64 at both tuning points and every corner, at most 43.7 and 74.5 us, and the README's operating sequence starts the search 50 or 80 us after lock; `make system` starts it 70 us after `en`. The circuit is unchanged: the charge is slow because the units are sized for matching at the 2.5 MHz current.

The bench's first version held only ring stage 0 during its 200 us settling run. The other ring stages and both lines' stages then flipped once after `en` inside 250 ns steps, and the run stopped with timestep too small at ss_cold and ff_hot, so every stage output and limiter output is now held. Its tuning search also read three ring rises as none at tt and 2.5 MHz, because the rise count, a mean times a length, came out just under 3; it is rounded now.
