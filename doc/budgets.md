# Simulation budgets

The plan estimated about 0.5 us of whole-circuit time a CPU-minute. The measured rate is about 0.09 us a CPU-minute, five to six times slower, and the per-bench budgets below are restated from it. Every figure names the run that made it. All runs are single-threaded ngspice 45 with the PDK's PSP models on this machine (8 cores), at tt unless stated.

## Measured rates

| Circuit | Rate | Run |
|---|---|---|
| Whole circuit (`qshift`), PRBS at 40 Mb/s | about 11 CPU-minutes per us (3.6 us in about 41 CPU-minutes, read from the process table) | `prbs40` main deck at tt, both carrier phases, the first whole-circuit run |
| Whole circuit with the search logic co-simulated | about 9.7 minutes per us (6.9 us in 67 minutes), not finished | `make system` at tt, stopped at 6.9 us of about 42 us |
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
| `prbs10` | 6 | about an hour (estimated from the rates above) | no, `benches/long.toml` |
| `cal` | 23 (three corners and 20 seeds) | about 20 minutes (estimated) | no, `benches/long.toml` |
| `dac` | 23 | 30 minutes or more | no, `benches/long.toml` |
| `system` | outside sign-off | about 7 hours (estimated from the rate above) | no, `make system` |

CI runs about 400 CPU-minutes of benches on 8 workers, so it exceeds the 30-minute aim. The reason is the simulation rate above. The benches outside CI would add about 1,700 CPU-minutes, and with them CI would pass its 120-minute limit. Their rows stand in `signoff/pending` until they are made cheaper or the model carries them.

## Integration settings

The core deck of the line-delay bench (tuning forced at 0.55 V, lines held, 600 ns at tt, one core) was run under several settings on 2026-12-21. The ring period is the mean of three periods after 170 ns.

| Setting | Ring period | Against gear at 1e-4 | Analysis time |
|---|---|---|---|
| gear, reltol=3e-5 | 94.62 ns | -0.37% | 141.8 s |
| gear, reltol=1e-4 | 94.97 ns | | 91.3 s |
| trap, reltol=1e-4 | 95.36 ns | +0.41% | 58.4 s |
| trap, reltol=2e-4 | 95.52 ns | +0.58% | 51.2 s |
| trap, reltol=3e-4 | 95.59 ns | +0.64% | 45.8 s |
| trap, reltol=1e-3 | 95.44 ns | +0.50% | 38.6 s |

No trap setting comes within 0.2% of gear at 1e-4, and gear at 1e-4 itself differs from gear at 3e-5 by 0.37%, so the benches stay at gear with reltol=1e-4. A plain five-stage inverter ring on the same models takes about 4 Newton iterations a time point, the core deck 7 to 8, so the stages converge about twice as slowly as plain logic. The whole circuit with the search logic ran at about 5 CPU-minutes per us at trap with reltol=1e-3 (`make system`, 35.4 us in 176 minutes), against 9.7 at gear with 1e-4.
