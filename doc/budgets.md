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
