Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked cases by hand from the kit's model files and reported the faults below, each with its failing case. A second reading of the plan later added the cases S1 to S3. Nothing in either reading was simulated. A review of the first cut later added the cases C1 to C13, and a review of the drawn core the cases D1 to D7, which were worked on short review decks at tt. A later check of the operating sequence added D8. Those not yet mended stand open in the sign-off pending list as well. The table keeps each finding with its fix and the bench or test that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lock at a 2.5 MHz reference: a loop sized for 10 MHz crosses over at f_ref/6.6 with about 29 degrees of margin after the sampling lag, and worse where Kvco must be 30 to 50 MHz/V.
     - high
     - The loop bandwidth follows the reference: Icp is a multiple of the tuning current plus a small floor and R1 a fixed ratio of the tuning resistor. C1 is held at the tuning knee while ``en`` is low.
     - ``lock`` at 2.5 and 10 MHz at every corner (lock time, phase error, Vtune overshoot, and the loop's crossover and margin estimated from measured Kvco and Icp); ``ring`` prints Kvco at both points. ``lock`` runs outside CI for its run time and fails at 10 MHz (listed).
   * - R2
     - Trim span below 90 degrees at a 10 MHz tone: the first line-current range left 16.8 degrees against 20.
     - high
     - Line current I_ring (0.70 + 0.80 code/127).
     - ``span`` at every corner, tones of 2.5, 5 and 10 MHz, measured from the tone before its 1 kOhm source resistor to the quad gates.
   * - R3
     - A single-pole averager cannot both filter and settle within a 32-cycle search step, so the search keeps a wrong bit and ends 6 to 12 LSB off.
     - high
     - Two RC sections near 250 kHz, cleared differentially for the first two reference cycles of each step. The model will carry the averager, the clear and the step timing.
     - RTL testbench ``tests/rtl/sar_tb.sv`` (all 128 best codes against a stand-in comparator, clear in the first two cycles of each step); the model's self-checking bench and the calibration-mode transistor deck are not built yet (pending).
   * - R4
     - Residual over 20 seeds: 1% master mirrors give 4.1 degrees at 3 sigma. A degree of the bit (69 ps) taken for a degree of the tone (278 ps at 10 MHz) reads residuals four times too large.
     - medium
     - Master mirrors at 0.5% current sigma. Phase is always 360 times delay over the ring period of the same run.
     - ``tests/test_measure.py`` (25.000 ns at 10 MHz reads 90.0 degrees, 25.278 ns reads 91.0, swapped I and Q flip the sign, a factor of 2 is caught, missing and garbled waveforms fail); ``cal`` with 20 seeds, which runs outside CI for its run time (listed).
   * - R5
     - Simulation time: the rows' runs and a whole sequence from enable exceed the CI aim.
     - medium
     - The whole-sequence run is ``make system`` with its result recorded, not a CI row. DAC current comes from operating points and line delay from one edge pair per code.
     - ``doc/budgets.md`` (measured rates and CPU per bench) and CI's wall time in the README.
   * - R6
     - The first bits after calibration: line Q still carries the calibration source and cell B's tail restarts for about 0.3 us, so bits at phase 0 fall on offset.
     - medium
     - The logic drops ``cal``, waits 8 reference cycles, then raises ``done``. ``dout`` is valid from the first full bit after ``done``.
     - RTL testbench (``done`` exactly 8 cycles after the last step); ``system`` counts bits from ``done``.
   * - R7
     - ``tuning_low``: at the bottom of the window the ring is stopped, so the row reads 0 MHz and shows nothing, or finds no edge.
     - medium
     - Vtune swept in 50 mV steps, edges counted over a fixed time (no edge is a valid 0 MHz). The lowest running frequency is printed too, and a frequency that falls as Vtune rises is counted.
     - ``ring`` at every corner.
   * - L1
     - The ss_cold Gilbert stack summed to 1.10 V against 1.08 V.
     - low
     - Input pair in weak inversion with VSG at most 0.55 V.
     - ``prbs40`` at ss_cold.
   * - L2
     - Calibration switches have about 0.15 V of overdrive at 0.35 V and ss_cold.
     - low
     - Sized for under 200 ohm there, with matching switches held in data position on the other inputs.
     - ``span`` and ``prbs`` at ss_cold (the prbs line-delay search runs through the switches).
   * - L3
     - ``cmp`` crosses from the bit clock into the reference clock domain, and a search can end at a rail.
     - low
     - Two-flop synchroniser on ``cmp`` and a ``railed`` output.
     - RTL testbench (best codes 0 and 127 raise ``railed``); a stuck comparator case in the model's bench is pending.
   * - L4
     - At carrier phase 0 after a bit reversal the output clears 15 mV only in the last 4 to 5 ns of a 25 ns bit.
     - low
     - Benches sample at 0.9 Tb and print the smallest decision margin.
     - ``prbs40`` and ``prbs10`` print ``margin_mv``.
   * - L5
     - DAC units are in weak inversion at the 2.5 MHz tuning current.
     - low
     - Units sized there. DNL measured at the 2.5 and 10 MHz tuning currents.
     - ``dac``.
   * - L6
     - The ring's single-ended loop has an even number of inversions, so a latched state is possible.
     - low
     - See S2.
     - ``lock`` from a supply ramp with no initial conditions.
   * - S1
     - At 40 Mb/s and ss_cold, a -90 degree bit followed by a +90 degree bit with the carrier at -13 degrees and lines 5 degrees long. Limiting weak-inversion input pairs shrink the 166 mV Q - I difference at 0.9 Tb to about 9 mV, below the comparator's need.
     - high
     - Split tails with rppd degeneration between the input pair's sources, so the signal inputs stay nearly linear to 300 mV.
     - ``benches/mixer.sp`` (carrier phases of +13 and -13 degrees with the quad drive 5 degrees late); a prbs row at those phases is not yet in the configuration.
   * - S2
     - Twelve pseudo-differential stages close one loop of 24 inverters. A state with both outputs of each stage equal, alternating from stage to stage, can be stable, and a supply ramp leads to it. The PFD then drives Vtune to the top.
     - high
     - While ``en`` is low, the force device of ring stage 0 holds its outputs complementary. The same device, tied off, sits in every other ring and line stage.
     - ``lock`` starts from a supply ramp with no initial conditions and locks at 2.5 MHz at tt.
   * - S3
     - The ``cal`` deck contains neither the calibration source nor the calibration switches, so a calibration path that passes too little signal, or delays the limiter differently from a real tone, goes unseen.
     - high
     - The ``cal`` bench drives ``calsine`` and ``calmux`` from the ring and finds the code where the calibration-mode product, averaged over whole ring periods, crosses the comparator's own trip point. Its residual is measured through the data path at that code.
     - ``cal`` (outside CI for its run time, not yet run to the end; listed).
   * - C3
     - The front end's operating point fails at ss_cold, so ``prbs40`` ends before its PRBS run there.
     - high
     - Cause found by removing blocks from the deck: in data mode the averager's RC sections were tied only to off switches. Weak hold devices (0.15u/20u) now tie them to the mixer outputs in data mode. A second cause was found with ngspice's transient fallback switched off: the loop filter's knee follower, unbiased while ``en`` is high, left its tail and output to leakage. Two nMOS clamps tie them to vss while ``en`` is high, and the prbs deck no longer falls back to a transient operating point.
     - ``prbs40`` and ``prbs10`` at ss_cold.
   * - C4
     - Trim span above 90 degrees is 15.4 degrees at ff_hot.
     - medium
     - Cause found: the lines' nMOS-to-pMOS mirror in the tuning cell gains with drain voltage in weak inversion, so the line's pMOS current ran 16 to 22% above its nMOS current. DAC leakage was ruled out (0.4 nA of 272 nA). The mirrors are cascoded.
     - ``span`` at every corner.
   * - C12
     - The loop does not settle at 10 MHz, even from its locked Vtune.
     - high
     - Cause found by stepping Vtune: the ring's bias node carried 3.4 pF (half of it the DAC master), a pole at 0.56 MHz that left -8 degrees of margin at 10 MHz. The line and DAC masters moved to a node of their own, the ring master is four units, and R1, C1 and C2 were reshaped for about 45 degrees at both references at tt.
     - ``lock`` at 2.5 MHz (16.9 us, 0.62 ns at tt); a short deck from near the locked Vtune at 10 MHz, tt and ff_hot. The acquisition aid (C2) and ``lock`` at 10 MHz are still open.
   * - C1
     - The whole circuit runs at about 11 CPU-minutes per us, and decks need gear at reltol=1e-4 to pass time-step collapses.
     - high
     - Cause found: a time step that spans most of a stage edge makes Newton's method diverge, because the PSP models reach ngspice without voltage limiting, and every shorter retry starts from the diverged iterate, so the step collapses. The ring bench now bounds its step to a 300th of a ring period and starts from the unpowered circuit, and runs at every corner without rshunt or .ic. With the bound, gear at reltol=1e-3 agrees with gear at 1e-4 within 0.01% and 0.07 degrees; the prbs40 main deck runs at 4.7 CPU-minutes per us that way, 2.3 times the first cut's rate, short of 3. The prbs and front-end decks are not yet moved to the looser setting.
     - ``doc/budgets.md`` (cause, integration comparison with the bound, rates); ``ring`` at every corner; listed as ``review``.
   * - C2
     - No lock at a 10 MHz reference from the knee.
     - high
     - An aid that charges C1 directly while a PFD pulse outlasts about 6 ns at 10 MHz, with a faster knee follower, locked the lock bench on ``qshift`` at tt in 7.93 us at 10 MHz and a short loop deck at ss_cold in 12.2 us. It is kept on commit 3d807bd and is not in this version, because the prbs decks have not been run with it (listed as ``lock_time``).
     - ``lock`` (outside CI); listed.
   * - C8
     - ``calpath`` as first planned passes a path of the wrong polarity.
     - high
     - ``benches/calpath.py`` steps the whole circuit through one calibration step two codes either side of the crossing and requires the sign order the search assumes and the two opposite decisions from ``dout``.
     - ``calpath`` in ``benches/long.toml``; its first run at tt stopped in its search (listed).
   * - C10
     - The prbs benches start the loop out of phase.
     - medium
     - The reference's first edge is placed on the ring's first edge, taken from the ring deck that starts from the same state, and the bench prints the longest PFD pulse and the Vtune swing over the counted bits.
     - Row ``pfd_pulse`` (at most 2 ns) of ``prbs40``; on the extracted core it is met at ff_hot and missed at tt (2.6 ns) and ss_cold (18.8 ns), listed.
   * - C13
     - The decision margin is known at two carrier phases only.
     - medium
     - The mixer bench sweeps the carrier phase over 0 to 90 degrees in 15 degree steps and +/-13 degrees, with the quads on time and 5 degrees late, and prints the smallest margin and where it falls.
     - ``mixer`` rows ``mixer_errors`` and ``mixer_margin`` in ``signoff/qshift.toml``.
   * - C5
     - Benches restate the circuit they test, so a block change passes benches that no longer see it.
     - medium
     - Partly mended. The prbs main deck and calpath's step decks instantiate ``qshift``, the span and dac decks instantiate ``core``. Still restated: the front-end decks (used by prbs, cal and calpath for the tuning voltage and code) repeat the top level's instance list without the loop, ``benches/stability.sp`` copies the pump buffer and the mixer's common-mode loop, and ``benches/lock.sp`` restates the loop's blocks.
     - The bench files; the rest is listed as ``bench_copies``.
   * - C6
     - The leaf schematics showed no topology, every device joined by net labels.
     - medium
     - Leaves redrawn with wires, supplies at top and bottom and each size's reason beside its device; chargepump, loopfilter and pfd are still label-style.
     - An xschem SVG of each leaf; the three left are listed as ``schematics``.
   * - C7
     - The delay stages run on a few fF, so drawn wiring moves the ring's range and the lines' phase.
     - medium
     - The core is drawn (``layout/core.tcl``) with the three chains in adjacent rows, so every ring and line stage output carries 4.88 to 5.12 fF of drawn wiring. The benches of ``signoff/qshift.toml`` run on its extraction.
     - ``ring`` and ``span`` on the extracted core at every corner; ``layout/stage_caps.py`` prints each stage output's wiring.
   * - C9
     - The loop zero stays put while the crossover scales with the reference, and no row measured the margin.
     - medium
     - The zero is placed for the 2.5 MHz reference at tt (C12). ``lock`` does not yet print the margin from measured Icp, Kvco, R1, C1 and C2.
     - ``lock`` (outside CI, listed as ``review``).
   * - C11
     - The extracted core was to be checked for ring frequency only, while longer line links would slow the lines against the ring.
     - medium
     - Every ring and line link spans one stage pitch, so their loads agree within 0.24 fF, and ``prbs40``, ``span`` and ``ring`` run on the extraction. On the first drawing the span below 90 degrees was 16.95 degrees at ss_cold; on the redrawn core of this version it is 34.1, 28.86 and 36.03 degrees at tt, ss_cold and ff_hot (run C6 of the README). The layout fault is not yet written.
     - ``span``, ``prbs40`` and ``ring`` on the extracted core; ``fault_layout`` listed.
   * - D1
     - The calibration at 10 MHz settled on code 40, 14.3 degrees from line Q's target. Cell A is linear on its input, so the averaged product nulls at a quarter period only for a source whose lobes are symmetric, and the ring's square through one RC nulls 8.4 degrees late. The cell's own lag of 3.4 degrees is the same in both modes and is not an error.
     - high
     - Not yet mended. The source becomes the twelve differential ring taps, each through an identical buffer, weighted cos(15k degrees) and summed. The residual and the best code are referenced to each cell's pure-sine null at the same corner and seed.
     - A calibration-source bench with its own row within 1 degree, then ``cal`` and the residual rows; none is built yet (``calsource`` in the pending list).
   * - D2
     - Line I against line Q at 10 MHz and code 64 on the extracted core: sigma 3.52 degrees over 20 seeds, worst -8.35 degrees, four times what the residual rows allow, because both lines take one code and only line Q is calibrated.
     - high
     - Mended. The two lines are drawn side by side between the ring's halves. The limiter's pair is 32 by 0.5 um and its loads 2.7 by 2.25 um. The stage's inverter and keeper devices are doubled in width and length, its nMOS starve devices are 5.4 um long, and the line masters are 2.55 by 17 um (nMOS) and 7.2 by 16 um (pMOS). The ring keeps the lines' stage, and the tuning cell grew to nine tuning units and six ring nMOS units, so the ring's bias poles stay near 3.4 and 2.3 MHz at the 10 MHz point. On the redrawn extraction the sigma is 0.69 degrees over 20 seeds, every seed within 1.15 degrees (run I3 of the README).
     - ``match`` at 20 seeds (rows ``match_iq``, every seed within 3 degrees, and ``match_iq_sigma``, printed), ``layout/stage_caps.py`` (each line's mean stage load), then ``residual_i_mc`` and ``residual_q_mc``.
   * - D3
     - Every whole-circuit deck rested on continuation, which stalls where a keeper-latched stage or the PFD passes its fold, so the prbs decks hold stage and PFD nodes by ``.ic`` and the acquisition aid was kept out of the product.
     - high
     - Decks start from the unpowered circuit with ``en`` raised after the supply ramp, as ``ring`` and ``ring_top`` do. ``match`` starts from its operating point with ``en`` high instead, because the DAC's diode settles over more than 10 us from enable, and it starts its tone at a peak so that no limiter sits at its balance point. The prbs and front-end decks are not yet changed.
     - ``ring``, ``ring_top`` and ``match``; the rest is listed as ``op_fragile`` and ``bench_workarounds``.
   * - D4
     - The ``pfd_pulse`` row reads the PFD's own reset pulse, which lasts 2.27 to 2.39 ns at ss_cold with the loop locked, so the row cannot be met whatever the loop does.
     - medium
     - Not yet mended. The reset is to be cut to about 1.5 ns at every corner with the pump still fully on, and a second row is to judge the time between the rising edges of UP and DN.
     - ``pfd_pulse`` (listed) and a phase row of ``prbs40`` and ``prbs10`` that is not yet built.
   * - D5
     - ``signoff/core.toml`` had no row, so it could never pass.
     - medium
     - The row ``ring_top``: the extracted ring with Vtune at vdd - 0.25 V must run at 12 MHz or more, one transient a corner.
     - ``signoff/core.toml``.
   * - D6
     - The span below 90 degrees on the extraction is 16.95 degrees at ss_cold, and a full scale of 1.6 times the ring's current leaves only 0.6 degrees of margin.
     - medium
     - The DAC's full scale is raised to 1.1 times the ring's current (MP6 6.6 um), which gave 30.45 degrees at ss_cold on the first-cut stage with the lines side by side (run N1 of the README); on the resized stage of this version the span below 90 degrees is 34.1, 28.86 and 36.03 degrees at tt, ss_cold and ff_hot (run C6). The crossing has not been rerun.
     - ``span`` on the extraction (row ``span_minus``) at every corner; the crossing is listed as ``crossings``.
   * - D7
     - CI's CPU time (371 CPU-minutes for 13 of 33 locked rows) would take over three hours on a 2-core machine.
     - medium
     - Not yet mended. The budget is stated in CPU-minutes, at most 480 for every locked row, with cheaper structures for the prbs, lock and calpath benches. On the resized stage CI spent about 421 CPU-minutes (run C6 of the README) and about 574 (run C7) on the same decks for 16 of 34 items; listed as ``ci_time``.
     - ``doc/budgets.md`` and CI's printed total.
   * - D8
     - A search started 15 us after ``en`` reads a DAC at 1 to 64% of its current.
     - low
     - Start 50 (10 MHz) or 80 us after lock (README, operating sequence).
     - ``dac_settle_10``, ``dac_settle_2m5``.
