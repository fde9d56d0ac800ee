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

The ring and lines switch somewhere in almost every 0.15 ns, so the step count is set by the ring's edges rather than by the run's length. About 900 PSP devices are evaluated at each step.

## Per-bench cost

| Bench | Runs in sign-off | CPU a run | In CI |
|---|---|---|---|
| `prbs40` | 6 (three corners, two carrier phases) | about 50 minutes: tuning search 4, line-code fit 3, main deck 41 | yes |
| `lock` | 6 (three corners, two references) | 19 minutes at 2.5 MHz; about 50 minutes at 10 MHz, where it gives up 22 us after enable | no, `benches/long.toml` |
| `ring` | 3 | 11 to 13 minutes | yes |
| `span` | 3 | about 14 minutes | yes |
| `stability`, `startup` | 3 each | under 1 minute | yes |
| `prbs10` | 6 | about 57 minutes at tt: 20 for the tuning and code search, 37 for the PRBS deck (run T1) | no, `benches/long.toml` |
| `cal` | 23 (three corners and 20 seeds) | about 70 minutes at tt (run K1) | no, `benches/long.toml` |
| `dac` | 23 | 30 minutes or more | no, `benches/long.toml` |
| `system` | outside sign-off | 227 minutes at trap, reltol=1e-3 (run S1) | no, `make system` |
| `mixer` | 3 | about 36 minutes at tt (18 carrier cases of 825 ns) | yes |

CI runs about 400 CPU-minutes of benches on 8 workers, so it exceeds the 30-minute aim. The reason is the simulation rate above. The benches outside CI would add about 1,700 CPU-minutes, and with them CI would pass its 120-minute limit. Their rows stand in `signoff/pending` until they are made cheaper or the model carries them.

## Integration settings

The front-end deck of the line-delay bench (whole front end with the tuning voltage forced at 0.5416 V, code 96, 10 MHz tones, 520 ns at tt, one core) was run under several settings on 2026-12-21, on the netlists of commit d1a2bd8. The ring period is the mean over the periods after 200 ns, and each line's phase is timed from both sides of its quad drive (see below).

| Setting | Ring period | Against gear at 1e-4 | Line Q phase | Against gear at 1e-4 | Time points | Analysis time |
|---|---|---|---|---|---|---|
| gear, reltol=1e-5 | 99.457 ns | -0.39% | 75.441 deg | +0.13 | 7,223 | 345 s |
| trap, reltol=1e-5 | 99.403 ns | -0.45% | 75.454 deg | +0.14 | 5,128 | 274 s |
| gear, reltol=1e-4 | 99.849 ns | | 75.313 deg | | 2,797 | 191 s |
| trap, reltol=1e-4 | 100.050 ns | +0.20% (0.2013) | 75.305 deg | -0.01 | 1,710 | 122 s |
| trap, reltol=3e-4 | 100.196 ns | +0.35% | 76.195 deg | +0.88 | 1,019 | 79 s |
| trap, reltol=1e-3 | 100.171 ns | +0.32% | 75.386 deg | +0.07 | 663 | 74 s |

Both methods converge on a ring period near 99.43 ns at reltol=1e-5, so gear at 1e-4 itself reads the period 0.4% long. Against gear at 1e-4, trap at 1e-4 misses the 0.2% bound by 0.0013%, and the looser settings miss it by more, so every bench stays at gear with reltol=1e-4. The line phase, a ratio of two delays of the same run, moves far less than the period. At trap with 3e-4 the line delay was still drifting by 0.35 ns over the last four periods. An earlier comparison on the core deck with the lines held (600 ns, three periods after 170 ns) gave the same picture, with trap 0.4 to 0.6% long. A plain five-stage inverter ring on the same models takes about 4 Newton iterations a time point, the core deck 7 to 8.

The first comparison timed the lines from the zero crossings of lo_p - lo_n, and the phase then moved by 2.9 degrees between gear at 1e-4 and at 1e-5. The two sides of a line's output are 1.45 ns apart at tt, so both stay high for that time and their difference crosses zero several times within it, wherever the integration error puts it. Timing each side at vdd/2 and taking the midpoint removed that. The benches' own front-end decks still time the lines from the difference, which is listed as open.

## Stimulus breakpoints

The prbs decks drive the tones with PWL sources, and each point is a breakpoint after which the time step is cut. The prbs40 deck at tt (400 ns, gear at reltol=1e-4, netlists of commit d1a2bd8) took 6,246 time points and 315 s of transient analysis with 40 points a bit, and 5,033 points and 271 s with 10, which keep the tone within 0.3% of its amplitude. The benches now use 10. A run with the tones computed by B sources from a carrier phase that bends only at bit boundaries took 3,034 points, but its operating point failed and the transient fallback dropped the initial tuning voltage, so the ring did not run as in the other two and the figure is no comparison. With the fallback off, the same B-source tones made the operating point fail at tt where the PWL tones converge, so they were not kept.
