# qshift

qshift is a zero-IF MSK demodulator macro for a low-power body-area receiver in IHP SG13G2. It runs from one 1.2 V supply (1.08 to 1.32 V, -20 to 85 C) and recovers 10 to 40 Mb/s from differential I/Q baseband tones of 2.5 to 10 MHz (300 mV peak differential, 0.35 V common mode, driven from 1 kOhm).

It is a one-bit differential detector. A PLL locks a 12-stage current-starved ring to a reference at the tone frequency, where one bit is a quarter of the tone period, so six matched stages delay a signal by exactly one bit. Two open-loop six-stage replicas of the ring delay I and Q by that bit, and two pMOS Gilbert cells wired in opposition form

    out(t) = Q(t) sgn I(t - Tb) - I(t) sgn Q(t - Tb)

whose sign is the bit at any carrier phase. A clocked comparator slices it on the bench bit clock. What the replicas cannot track (limiter and driver delay, mismatch, mixer and comparator offset) is trimmed by a 7-bit current DAC that a successive-approximation search sets before data arrives. In calibration the ring itself, attenuated to a near-sine, drives cell A and line Q, so the averaged product is zero when line Q delays by exactly a quarter period.

## Block diagram

```
 ip,in ──►┌────────┐ ma ─────────────────────────────►┌──────────────┐
 qp,qn ──►│ calmux │ mb ─────────────────────────────►│ mixer        │ mix ┌──────────┐    ┌────────────┐
          │        │ li ──►┌───────────────┐ loi ────►│ cell A (I)   ├────►│ averager ├───►│ comparator ├──► dout
          │        │ lq ──►│ core          │ loq ────►│ cell B (Q)   │     └──────────┘    └─────▲──────┘
          └───▲────┘       │ line I, line Q│          │ cmfb         │       cal, clear         bitclk
              │ csp,csn    │ ring (12)     │          └──────────────┘
          ┌───┴─────┐      │ tuning        │◄── dac_i, dac_q ── dac ◄── code[6:0]
          │ calsine │◄─────┤ ring_p,ring_n │
          └─────────┘      └──▲─────┬──────┘
                        vtune │     │ ring_p, icp, knee
                      ┌───────┴─────▼──────────────┐
           ref ──────►│ pfd ─► chargepump ─► loop  │   bias ──► vbp, vbn to every block
                      └────────────────────────────┘
```

## Results

Figures come from `signoff sim` runs of the project's benches on 2026-12-20, named under the table. "Schematic" means the xschem and SPICE netlists with estimated wire loads, simulated in ngspice 45 on the PDK's models. No figure below comes from the model, which is not built yet.

### Sign-off rows

| Row | Limit | tt | ss_cold | ff_hot | View | Run |
|---|---|---|---|---|---|---|
| prbs40 errors, phase 0 / 45 (`main_tt`, `prbs40`) | 0 | 0 / 0 | bench stops at an operating point | not finished in this session | schematic | R1 |
| prbs40 bits compared | at least 127 | 127 / 127 | none | not finished | schematic | R1 |
| power at 40 Mb/s | at most 450 uW | 164 / 169 uW | | | schematic | R1 |
| smallest decision margin at 40 Mb/s, phase 0 / 45 (printed) | | 107.7 / 241.9 mV | | | schematic | R1 |
| trim span below / above 90 degrees | at least 20 / 20 | 27.7 / 28.8 | 20.9 / 44.1 | 29.3 / 15.4 (missed) | schematic | R2 |
| ring tuning, lowest steady / highest | at most 2 / at least 12 MHz | 0 / 41.9 | 0 / 21.3 | aborted | schematic | R3 |
| Kvco at the 2.5 and 10 MHz points (printed) | | 27 / 59 MHz/V | 30 / 59 MHz/V | | schematic | R3 |
| charge-pump buffer phase margin | at least 45 deg | 89.6 | 89.3 | 90.2 | schematic | R4 |
| mixer common-mode loop phase margin | at least 45 deg | 75.7 | 80.0 | 72.9 | schematic | R4 |
| bias start-up: settling after a 10 us ramp / current | at most 10 us / at least 0.1 uA | 0 / 0.999 | 0 / 0.674 | 0 / 1.507 | schematic | R4 |
| lock at 2.5 MHz: time / phase error | at most 20 us / 2 ns | 12.1 / 0.51 | not run | not run | schematic | R5 |
| lock at 10 MHz | at most 20 us / 2 ns | no lock by 13 us | no lock by 17 us | not run | schematic | R5 |
| prbs10, residual, DAC DNL and monotonicity | | not run in CI | | | | `benches/long.toml` |
| model code, jitter, logic bench, flow | | not built | | | | |

Runs:
- R1: `signoff sim signoff/qshift.toml prbs40`, all corners, on the committed netlists (line code 57 and tuning voltage 0.542 V at tt). At ss_cold the bench stopped when its line-delay deck's operating point failed; the ff_hot runs had not finished when the session ended. The line code comes from a delay-against-code fit at the bench's own corner and the loop starts from the tuning voltage at which the ring runs at the tone frequency, both found by the bench itself because the model does not exist yet.
- R2: `signoff sim signoff/qshift.toml span`, all corners.
- R3: `signoff sim` of the ring bench at tt and ss_cold on a working copy of this bench; at ff_hot the run on the committed bench (`signoff sim signoff/qshift.toml ring --corner ff_hot`) aborted with timestep too small on node `en`.
- R4: `signoff sim` of the stability and startup benches at each corner on the committed blocks.
- R5: `signoff sim` of the lock bench on the committed blocks (tt at 2.5 MHz; tt and ss_cold at 10 MHz, each stopped by hand when the limit had passed).

### Block benches outside sign-off

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `benches/mixer.sp` (calmux, mixer, averager, comparator; ideal quad drives with real edges; carrier phases 0, 45 and +/-13 degrees with the quads 5 degrees late) | bit errors / smallest margin | 0 / 54.0 mV | 0 / 58.3 mV | 0 / 47.9 mV |
| comparator alone (scratch deck) | resolve time for 10 mV | 0.56 ns | 0.86 ns | 0.43 ns |
| comparator, 10 mismatch samples at tt (scratch deck) | offset sigma | 1.6 mV | | |

### Whole sequence

`make system` (enable, lock at 10 MHz, search by `qshift_sar` in Verilator through d_cosim, exit, 127 PRBS7 bits at 40 Mb/s counted from `done`) was started once at tt. It did not finish: after 67 minutes it had reached 6.9 us of about 42 us of circuit time, at about 9.7 CPU-minutes per us, so it reports no errors, searched code or lock time yet. The lock at 10 MHz, which it needs, fails in the lock bench anyway.

### CI time

CI's wall time on the final configuration has not been measured in this session. The one full run was stopped after 12 minutes, when it showed a bench script error that every prbs40 run hit. From the per-run CPU times in `doc/budgets.md`, CI takes about 60 to 80 minutes on 8 cores, two to three times the 30-minute aim, because a whole-circuit PRBS run costs about 50 CPU-minutes. `.ci/run` prints its wall time as its last line.

## Using it

Two commands set up and run everything on a fresh machine of this kind (Debian with the EDA tools and the IHP PDK under `$PDK_ROOT`):

    bash .ci/run        # installs what it uses, then make check
    make sim CORNER=tt RATE=40

| Target | What it does |
|---|---|
| `make sim CORNER=tt RATE=40` | PRBS through the whole demodulator at one corner and rate (both carrier phases), errors, power, smallest decision margin, and an eye diagram in `doc/eye_prbs40_tt.png` |
| `make check` | builds the netlists, runs the tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` |
| `make test` | the measurement tests (pytest) and the search logic's testbench (Icarus) |
| `make system` | the whole sequence on transistors with the search logic co-simulated through d_cosim and Verilator |
| `make cal CORNER=ss_cold` | the calibration bench at one corner |

`make cal`, `make layout`, `make pex`, `make model` and `make datasheet` of the specification are partly or not yet built; `signoff/pending` lists what is missing.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). `make check` runs it on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason and best figure of each row.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics (bias, pfd, chargepump, loopfilter, tuning, delaycell, dac, gilbert, cmfb, averager, comparator, calsine, calmux) |
| `spice/` | hand-written levels above: ring, line, core, mixer, qshift |
| `rtl/` | search logic `qshift_sar.sv` and its co-simulation wrapper |
| `benches/` | ngspice decks, their post scripts, and the command benches `prbs.py`, `cal.py`, `system.py` |
| `python/qshift/` | phase and delay measurement, bench helpers |
| `tests/` | tests of the measurement code and the search logic; inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review table, failure log, budgets |

The leaf schematics connect devices by net labels rather than wires, so they netlist exactly from text. They were first placed by throwaway scripts and are edited as sources.
