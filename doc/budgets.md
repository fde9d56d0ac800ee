# Simulation budgets

The plan estimated about 0.5 us of whole-circuit time a CPU-minute. The measured rate is about 0.09 us a CPU-minute, five to six times slower, and the per-bench budgets below are restated from it. Every figure names the run that made it. All runs are single-threaded ngspice 45 with the PDK's PSP models on this machine (8 cores), at tt unless stated.

## Measured rates

| Circuit | Rate | Run |
|---|---|---|
| Whole circuit (`qshift`), PRBS at 40 Mb/s | about 11 CPU-minutes per us (3.6 us in about 41 CPU-minutes, read from the process table) | `prbs40` main deck at tt, both carrier phases, the first whole-circuit run |
| Whole circuit with the search logic co-simulated | about 9.7 minutes per us at gear, reltol=1e-4 (6.9 us in 67 minutes, not finished); 5.4 CPU-minutes per us at trap, reltol=1e-3 (42.1 us in 13,615 s) | `make system` at tt; the second is run S1 of the README |
| Front end (core, DAC, switches, mixer, averager, comparator; tuning forced) | about 3.5 CPU-minutes per us at a 10 MHz ring | the line-delay deck of `prbs40` and `cal` |
| Core alone, lines still | about 1 CPU-minute per us | the tuning search of `prbs40` |
| Operating point of the whole core | 20 to 30 s, with gmin stepping | `dac` |
| Whole circuit, `prbs40` main deck shortened to 33 bits (0.82 us) | 6.5 CPU-minutes per us at gear, reltol=1e-4 with the deck's 0.5 ns step (319 s of transient, 9,810 time points); 4.7 at gear, reltol=1e-3 with a 0.33 ns step (233 s, 5,926 points) | tt, carrier phase 0, Vtune 0.5416 V, code 96; both runs 0 errors in 16 bits with a 102.9 mV margin |

The first cut's 11 CPU-minutes per us came from 40 PWL points a bit on a loaded machine. The same deck now runs at 6.5, and gear at 1e-3 with the step bound brings it to 4.7, 2.3 times the first cut's rate and 1.4 times today's, short of the aim of 3. The rest must come from devices and run length.

The ring and lines switch somewhere in almost every 0.15 ns, so the step count is set by the ring's edges rather than by the run's length. About 900 PSP devices are evaluated at each step.

## Per-bench cost

The CI column gives the CPU time of each run in the clean-clone CI run of commit f79c66c (run C6 of the README), where the sign-off tool ran one simulation a core on 8 cores with nothing else on the machine, so a run's wall time, read from the first and last file times of its run folder, is its CPU time. The core is the extraction of the resized stage there. The figures of run C3, on the first-cut stage, stand beside them.

| Bench | Runs in sign-off | CPU a run, run C6 | Run C3 | In CI |
|---|---|---|---|---|
| `prbs40` | 6 (three corners, two carrier phases) | 45.1 / 48.0 (tt), 37.7 / 39.7 (ss_cold), 46.2 / 49.6 (ff_hot) minutes at phase 0 / 45, 266 in all: tuning search, line-code fit, operating point and the PRBS deck | 37.3 to 40.9 (235 in all) | yes |
| `ring` | 3 | 17.0 (tt), 13.4 (ss_cold), 23.4 (ff_hot) minutes at gear, reltol=1e-3 with the step bound | 18.6, 14.0, 24.0 | yes |
| `span` | 3 | 14.4 (tt), 12.9 (ss_cold), 10.9 (ff_hot) minutes | 9.3, 14.3, 11.6 | yes |
| `mixer` | 54 (three corners, 18 carrier cases) | 33 minutes in all | 44 in all | yes |
| `match` | 20 seeds at tt | 1.1 to 2.5 minutes, 27.6 in all | not in C3 | yes |
| `dac_settle` | 6 (three corners, two tuning points) | not in C6; 1.3 to 5.2 minutes a run in run W1 (from the run folders' file times), 19 in all: one to four ring runs of seven tone periods for the tuning point, about 1 minute each, then 14 to 20 s for the 200 us settling run with the ring and lines held | | yes |
| `stability`, `startup` | 3 each | a few seconds | a few seconds | yes |
| `signoff/core.toml` | DRC, LVS, extraction, `ring_top` at three corners | 135 s for the row's runs | 13 s, no row | yes |
| `lock` | 6 (three corners, two references) | 19 minutes at 2.5 MHz; 55 minutes at 10 MHz at tt with the aid of commit 3d807bd | | no, `benches/long.toml` |
| `prbs10` | 6 | about 57 minutes at tt: 20 for the tuning and code search, 37 for the PRBS deck (run T1, on the first-cut stage) | | no, `benches/long.toml` |
| `cal` | 23 (three corners and 20 seeds) | about 70 minutes at tt (run K1, on the first-cut stage) | | no, `benches/long.toml` |
| `dac` | 23 | 30 minutes or more | | no, `benches/long.toml` |
| `system` | outside sign-off | 227 minutes at trap, reltol=1e-3 (run S1, on the first-cut stage) | | no, `make system` |

Run C7, on commit 928e8c6 a little later on the same idle machine, printed the same figures wherever they were compared (README, run C7) but took 4553 s (76 minutes): `prbs40` 56.3 to 68.6 minutes a run (385 in all), `ring` 23.4, 21.2 and 26.6, `span` 21.4, 19.1 and 15.6, `mixer` 32.7 and `match` 26.9 in all, about 574 CPU-minutes, with every ngspice process at 83 to 92% of a core in one reading of the process table. The same decks thus cost up to 40% more from one run to the next, and the budget below is read from C6 with that spread in mind.

Run C9, on commit 9802950 with `dac_settle` added, took 3946 s (66 minutes) and about 476 CPU-minutes on the benches of `signoff/qshift.toml`, read from the run folders' file times: `prbs40` 41.1 to 54.6 minutes a run (291 in all), `ring` 54.4 and `span` 45.9 in all, `mixer` 37.9, `match` 27.0 and `dac_settle` 19.5. Run C11, on commit 228bdaf with the same decks, took 6037 s (101 minutes) and about 740 CPU-minutes, read the same way: `prbs40` 64.8 to 82.1 minutes a run (449 in all), `ring` 85.3 and `span` 70.3 in all, `mixer` 63.0, `match` 45.1 and `dac_settle` 26.4, each bench 35 to 67% slower than in C9 (`dac_settle` 35%, `prbs40` 54%, `match` 67%), with the same report figures. C11 is over the 480 CPU-minute bound.

Run C6 spent about 421 CPU-minutes on the benches of `signoff/qshift.toml` and `signoff/core.toml` in 3431 s (57 minutes) of wall time on 8 workers: under the 480 CPU-minutes and the 60-minute bound, over the 240 CPU-minutes of the goal and the 30-minute aim; run C7 missed both bounds with the same decks. The six `prbs40` runs are 63% of it; each repeats the tuning search and code fit that the other phase at its corner also runs. The benches outside CI would add about 1,700 CPU-minutes, and with them CI would pass its 120-minute limit. Their rows stand in `signoff/pending` until they are made cheaper or the model carries them.

## Line I against line Q

Both lines take one code and only line Q is calibrated, so the delay of line I less line Q at 10 MHz adds to line I's residual untrimmed. The `match` bench measures it on the extracted core at tt, code 64 and the 10 MHz tuning point, in degrees of the tone. Over seeds 1 to 20 on the core of commit 0864ea2 (four rows, first-cut stage and limiter) it gave a sigma of 2.88 degrees, a worst of -6.34 degrees (seed 18) and 7 seeds outside 3 degrees (run I1 of the README, 44.7 CPU-minutes).

The split below keeps mismatch on for one group of devices at a time and switches it off (`mm_ok=0`) on every other device, on a scratch copy of the same extraction and deck, seeds 1 to 6. A device with `mm_ok=0` stops taking random numbers and hands its draws to the devices after it, so the scratch netlist gives each switched-off device 24 dummy draws (3 for an rppd), and every run of one seed then gives each device the same draw. The groups add up seed by seed within 0.12 degrees. Six seeds give each sigma to about 30%, and the limiters' figure rests largely on seed 6.

| Group | Devices (W/L in um) | Sigma of I less Q | Share of the variance |
|---|---|---|---|
| limiters | ML0 to ML8: pair 2/0.5, nMOS loads and mirrors 0.6/1, pMOS sources 4.8/2 and 2.4/2 | 2.21 | 61% |
| line masters | MP2, MP4 3.36/8; MN1 to MN4 3.6/12; MC2, MC4; MP3, MP5, MP7 4.8/8; MTR 1.2/16; RR | 1.22 | 19% |
| stage inverters and keepers | MIP 0.3/0.13, MIN, MKP, MKN 0.15/0.13 | 0.91 | 10% |
| stage starve devices | MSP 1.2/2, MSN 0.6/2, MKSP 0.3/2, MKSN 0.15/2 | 0.80 | 8% |
| taps and quad drivers | | 0.32 | 1% |
| DAC | every device of the DAC | 0.21 | 1% |
| the rest | ring, other tuning devices, bias | 0.01 | 0 |
| sum of squares | | 2.82 | |

A second estimate shifted each device's threshold by one sigma, one device at a time, in a run without mismatch on the schematic with 5 fF on every stage output, and added the effects in squares. It gives, in degrees a line: limiter 1.98 (its nMOS loads and mirrors), starve devices 0.90 (MSN first), the 0.15 by 0.13 um switching and keeper devices 0.58, line masters and the DAC's split 0.53 (MN1 first), taps and drivers 0.11, and 3.29 degrees of line I less Q against 3.42 measured over 20 seeds on the same scratch bench. The small switching devices are therefore a minor term, and the limiter the major one. For the scaled stage of commit c3706d2, which this version draws, the same method gives 0.35, 0.36, 0.31, 0.48 and 0.09, about 1.07 degrees of I less Q, where 20 seeds measured 1.11.

The limiter's input offset was then measured alone, by a DC sweep of one line with mismatch on the limiter only, 12 to 16 seeds at tt in a scratch deck. One degree of the 10 MHz tone at 300 mV peak differential is 5.24 mV at the crossing. The first-cut limiter has 7.5 mV of offset sigma (1.44 degrees a line), almost all from its 0.6 by 1 um nMOS loads and mirrors, which run in weak inversion, where 5 mV of Vt sigma is 14% of their current. Loads of 1.2 by 2 um, a pair of 8 by 1 um and twice the tail current bring it to 2.9 mV (0.56 degrees a line) and lengthen the limiter's delay from 3.6 to 4.3 ns, with 9 uA more supply current a line. Four times the tail current gave no further gain.

The scaled stage, limiter and masters of this version were then drawn. On their extraction, seeds 1 to 20 at tt give line I less line Q a sigma of 0.69 degrees, from -1.15 to +1.13 degrees (run I3 of the README), against the one-sigma estimate of 1.07 degrees above. The run took 20.7 CPU-minutes, one 600 ns transient a seed, since the ring ran within 2% of 10 MHz at the bench's first tuning voltage on every seed but one.

## Bias poles of the tuning cell

The ring's tuning nodes set a pole in the loop. With the larger stage, the ring's pMOS master is nine tuning units and its nMOS master six units of the lines' 2.55 by 17 um mirror device. An AC analysis of the extracted core at its operating point (`benches/bias_pole.sp`, code 64, Vtune 0.6528 V at every corner, which is the 10 MHz point at tt only) gives the poles below (run B1 of the README). The line bias is not in the loop, and its slow pole is why the DAC and lines settle over microseconds after a code change.

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| vp_ring | 3.43 MHz | 3.55 MHz | 3.29 MHz |
| vn_ring | 2.31 MHz | 2.50 MHz | 2.25 MHz |
| vp_li | 48 kHz | 50 kHz | 44 kHz |

The first cut's ring master, four units into four diodes, had its poles near 3 MHz. The 2.3 MHz pole of vn_ring is set by the 17 um length of the MN0 units, chosen equal to the line masters' so that the line-to-ring ratio tracks over corners. The loop's margin with these poles has not been computed yet (review C9, under `review` in the pending list).

## Time-step collapse

Each 'timestep too small' stop examined (ring deck, front-end deck and a chain of four delay cells) is one Newton failure that ngspice cannot recover from. When one time step spans most of a stage edge, Newton diverges, because the PSP model loaded through OSDI has no voltage limiting. The diverged iterate holds NaN in every node voltage (read back with `show all` after the stop), and ngspice starts each shorter retry from that iterate rather than from the last accepted point. Every retry then runs its 100 iterations without converging, whatever `itl4` is set to, and the step is cut by 8 each time down to about 1e-20 s. The node named in the message is the first unknown in matrix order and not the cause: `en` in the ring deck, `xbias.kick` in the front-end deck and the first cell's `sp_p` in a four-cell chain.

The step control lets a step grow that long near the knee, where a stage edge takes 10 to 20 ns, and at 10 MHz once reltol is 1e-3. The experiments behind this were run at tt with gear and reltol=1e-3, on decks built for them and not kept:

| Deck | Largest step | Result |
|---|---|---|
| ring deck, Vtune 0.40 V (3.3 MHz) | 12 ns (the bench's own) | stops at 18.4 ns, stage 1 halfway through its edge |
| ring deck, Vtune 0.40 V | 0.5 ns | runs |
| front-end deck, 10 MHz | 1 ns | stops at 29.9 ns |
| front-end deck, 10 MHz | 0.5 ns and 0.33 ns | runs |
| four delay cells driven by a ramp at the 3.3 MHz bias, 25 ramp timings | 50 ns | 6 stop |
| the same | 4 ns | 4 stop |
| the same | 2 ns and 1 ns | none stops |

Capacitance is not the cause. The kit computes junction areas from the width when `as`, `ad`, `ps` and `pd` are not given (0.051 pm2 on a 0.15 um device, read back from the instance), and a drain given `as=1e-49` draws 35% less charging current than one left at the default, so the delay cell's internal nodes carry their junctions. Extra capacitance did not stop the failures in the four-cell chain at a 50 ns largest step: 0.3 fF on every `sp` and `sn` node left 3 of 25 runs stopping, 1 fF on every `kp` and `kn` node 6, and 2 fF more on both outputs 7. Without the cross-coupled keepers none of the 25 stopped, but the ring deck without keepers still stopped at 149.5 ns with the bench's 12 ns step, so the keeper latch makes a stop likelier without being needed for one.

The cure is in the decks. The largest step is held to a 300th of a ring period, about a twelfth of a stage delay, so that no step spans a stage edge. No device was changed. The ring bench takes the period from the highest frequency of the steps before, at least 2 MHz. The front-end decks of `python/qshift/frontend.py` and the prbs decks run at 10 MHz with a largest step of 1 ns and 0.5 ns, which must become 0.33 ns before they can run at a looser setting.

The ring bench also no longer holds stage 0 with `.ic`. Its operating point is the unpowered circuit, the supply ramps in 10 ns, and en rises after the ramp, so the ring is started by its own force input. Without `.ic` the operating point at the full supply failed with en high at tt and ss_cold (the ring sits at its metastable point) and with en low at ss_cold. The tuning mirrors then settle at the tuning current, about two periods near the knee and ten at 30 MHz, so a run lasts ten periods at the highest frequency yet, at least 400 ns, and the frequency is taken from the last two periods.

The ring bench now runs at gear with reltol=1e-3 and the bound, without `rshunt` and without `.ic`:

| Corner | Lowest steady | Lowest running | Highest | Vtune at 10 MHz | Falls | CPU |
|---|---|---|---|---|---|---|
| tt | 0 MHz | 1.056 MHz | 41.70 MHz | 0.5407 V | 0 | 16.2 minutes |
| ss_cold | 0 MHz | 1.957 MHz | 21.31 MHz | 0.6338 V | 0 | 11.1 minutes |
| ff_hot | 1.355 MHz | 1.355 MHz | 57.12 MHz | 0.5071 V | 0 | 25.9 minutes |

At tt the frequencies of the steps that ran before agree with the old bench at gear, reltol=1e-4 within 0.4% (3.353 against 3.345 MHz at 0.40 V, 10.551 against 10.531 at 0.55 V, 41.70 against 41.86 at 0.95 V). The old bench stopped at 0.35 V at tt, which now runs at 1.99 MHz. At ff_hot the ring already runs at the bottom of the window (1.36 MHz at 0.25 V). The bench costs more than before, because the steps near the knee now run 2.4 us at a step of at most 1.7 ns and every step waits for the mirrors to settle.

## Integration settings

The front-end deck of `python/qshift/frontend.py` (whole front end, tuning voltage forced at 0.5416 V, code 96, 10 MHz tones, 520 ns at tt) was run under each setting with the step bound above. The ring period is the mean after 200 ns, and line Q's phase is timed from both sides of its quad drive at vdd/2. CPU time is for the whole run, one core, netlists of this commit.

| Setting | Largest step | Ring period | Against gear at 1e-4 | Line Q phase | Against gear at 1e-4 | Time points | CPU |
|---|---|---|---|---|---|---|---|
| gear, reltol=1e-5 | 1 ns | 99.473 ns | -0.18% | 75.437 deg | -0.06 | 7,175 | 253 s |
| gear, reltol=1e-4 | 1 ns | 99.865 ns | +0.22% | 75.308 deg | -0.19 | 2,769 | 111 s |
| gear, reltol=1e-4 | 0.33 ns | 99.649 ns | | 75.501 deg | | 2,785 | 108 s |
| gear, reltol=3e-4 | 0.33 ns | 99.673 ns | +0.02% | 75.479 deg | -0.02 | 2,151 | 95 s |
| gear, reltol=1e-3 | 0.33 ns | 99.662 ns | +0.01% | 75.429 deg | -0.07 | 1,797 | 74 s |
| trap, reltol=3e-4 | 0.33 ns | 99.434 ns | -0.22% | 75.515 deg | +0.01 | 1,870 | 84 s |
| trap, reltol=1e-3 | 0.33 ns | 99.413 ns | -0.24% | 75.512 deg | +0.01 | 1,629 | 71 s |
| gear, reltol=1e-3 | 0.5 ns | 99.997 ns | +0.35% | 75.335 deg | -0.17 | 1,347 | 58 s |
| gear, reltol=1e-3 | 0.25 ns | 99.548 ns | -0.10% | 75.422 deg | -0.08 | 2,261 | 82 s |
| gear, reltol=1e-3 | 1 ns | stops at 29.9 ns | | | | | |

With the step bound, gear at reltol=1e-3 agrees with gear at 1e-4 within 0.01% and 0.07 degrees, and it is the loosest setting that does. Trap is closer to the converged period (gear at 1e-5) but 0.22 to 0.24% short of gear at 1e-4, so it misses the bound. The bound matters more than the tolerance: gear at 1e-4 itself moves by 0.22% between a 1 ns and a 0.33 ns step, and gear at 1e-3 by 0.35% at 0.5 ns. Gear at 1e-3 runs the deck in 74 s against 111 s for gear at 1e-4 with the decks' present 1 ns step, 1.5 times faster.

An earlier comparison timed the lines from the zero crossings of lo_p - lo_n, and the phase then moved by 2.9 degrees between gear at 1e-4 and at 1e-5. The two sides of a line's output are 1.45 ns apart at tt, so both stay high for that time and their difference crosses zero several times within it, wherever the integration error puts it. Timing each side at vdd/2 and taking the midpoint removed that. The benches' own front-end decks still time the lines from the difference, which is listed as open.

## Stimulus breakpoints

The prbs decks drive the tones with PWL sources, and each point is a breakpoint after which the time step is cut. The prbs40 deck at tt (400 ns, gear at reltol=1e-4, netlists of commit d1a2bd8) took 6,246 time points and 315 s of transient analysis with 40 points a bit, and 5,033 points and 271 s with 10, which keep the tone within 0.3% of its amplitude. The benches now use 10. A run with the tones computed by B sources from a carrier phase that bends only at bit boundaries took 3,034 points, but its operating point failed and the transient fallback dropped the initial tuning voltage, so the ring did not run as in the other two and the figure is no comparison. With the fallback off, the same B-source tones made the operating point fail at tt where the PWL tones converge, so they were not kept.

## Commands

The comparison decks were built from the project's own functions with the tt header of the sign-off tool and the netlists of `make netlist`, and each was run alone as `ngspice -b DECK` with `set num_threads=1`. The front-end deck is `frontend.deck(corner, 0.5416, 96, 10e6, 520e-9)` with its largest step and `.option` line changed, and the prbs deck is `prbs.deck` over 33 bits of PRBS7 at 25 ns with the reference's first edge at 77.8 ns. CPU time was read with `/usr/bin/time`, and time points from `rusage all`. The ring bench runs with `signoff sim signoff/qshift.toml ring --corner CORNER --samples 0 -j 1 --out build/runs/NAME`.
