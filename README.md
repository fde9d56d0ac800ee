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

## Operating sequence

The supply comes up with `en` low, which holds the loop filter at the tuning knee, the pump off and the ring stopped. When `en` rises, the loop locks the ring to `ref`, and the DAC's bias starts to charge: the diode MN6 in the tuning cell and the gates of the 127 DAC units (each 1 by 60 um, about 60 pF in all) are charged by MP6 with a fraction of a microampere that follows the tuning current. The search logic holds code 64 from reset.

`start` may rise only once the DAC has settled:

| Tone | Earliest `start` after lock | After `en`, with lock at 20 us |
|---|---|---|
| 10 MHz | 50 us | 70 us |
| 2.5 MHz, and any tone from 2.5 to 10 MHz | 80 us | 100 us |

These times are the rows `dac_settle_10` and `dac_settle_2m5`: the DAC's current at code 64 comes within half an LSB of its final value at most 43.7 us (10 MHz point) and 74.5 us (2.5 MHz point) after `en` over the three corners, with the tuning voltage at the tone's point from `en` (run W1). The DAC's reference reaches its final value only when the loop has locked, so the time counts from lock. 15 us after `en`, where `make system` started the search before, the DAC gives 58 to 64% of its final current at the 10 MHz point and 1 to 38% at the 2.5 MHz point. The loop of this version does not yet lock within 20 us (`lock_time` in `signoff/pending`), so `start` must wait for lock as the first column gives.

`start` raises `cal`. Each of the seven steps sets its bit, clears the averager for 2 reference cycles, lets it settle for 30 and then keeps or drops the bit on `cmp`, so the search takes 22.4 us at 10 MHz and 89.6 us at 2.5 MHz. After the last step the logic holds the code, drops `cal`, waits 8 reference cycles and raises `done`. `dout` is valid from the first full bit after `done`. `dout` is high for a bit that advances the carrier phase by 90 degrees, with `ip` - `in` proportional to the cosine of the carrier phase and `qp` - `qn` to its sine; this is how the prbs benches define their bits.

## Results

Figures come from runs of the project's benches, named under the table. "Schematic" means the xschem and SPICE netlists with estimated wire loads; "extracted" means the core (ring, both lines and the tuning cell) as drawn in `layout/core.tcl` and extracted by Magic (capacitance only), with every other block still schematic. All are simulated in ngspice 45 on the PDK's models. No figure below comes from the model, which is not built yet. Until it is, the prbs benches take the line code from a delay-against-code fit at their own corner and start the loop from the tuning voltage at which the ring runs at the tone frequency, both found by the bench itself.

### Sign-off rows

| Row | Limit | tt | ss_cold | ff_hot | View | Run |
|---|---|---|---|---|---|---|
| prbs40 errors, phase 0 / 45 (`main_tt`, `prbs40`) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted | C6, C7 the same |
| prbs40 bits compared | at least 127 | 127 / 127 | 127 / 127 | 127 / 127 | extracted | C6, C7 the same |
| power at 40 Mb/s, phase 0 / 45 | at most 450 uW (tt) | 282.4 / 289.5 uW | 208.0 / 212.4 uW | 415.0 / 428.0 uW | extracted | C6; C7 the same at tt |
| the same with the first-cut stage and limiter | | 191.5 / 196.3 uW | 148.6 / 151.0 uW | 287.7 / 297.5 uW | extracted | E1 |
| smallest decision margin at 40 Mb/s, phase 0 / 45 (printed) | | 101.5 / 235.3 mV | 94.5 / 227.2 mV | 98.6 / 223.2 mV | extracted | C6 |
| longest PFD pulse over the counted bits, phase 0 / 45 (`pfd_pulse`, own row) | at most 2 ns | 2.14 / 2.33 ns (missed) | 2.79 / 2.91 ns (missed) | 1.80 / 1.84 ns | extracted | C6, C7 the same |
| Vtune swing over the counted bits, phase 0 / 45 (printed) | | 7.8 / 8.8 mV | 5.3 / 5.9 mV | 10.6 / 10.9 mV | extracted | C6 |
| line code and tuning voltage found by the prbs40 bench (printed) | | 45, 0.654 V | 51, 0.669 V | 44, 0.674 V | extracted | C6 |
| the same with the first-cut stage on the core's earlier drawing | | 65, 0.616 V | 79, 0.706 V | 66, 0.591 V | extracted | E1 |
| trim span below / above 90 degrees | at least 20 / 20 | 34.1 / 31.64 | 28.86 / 33.7 | 36.03 / 31.06 | extracted | C6, C7 the same |
| the same with the first-cut stage, lines side by side, DAC full scale 1.1 times the ring's current | at least 20 / 20 | 31.93 / 38.76 | 30.45 / 46.7 | not read | extracted | C4 |
| the same on the first-cut drawn core, DAC full scale 0.8 times the ring's current | at least 20 / 20 | 23.68 / 37.73 | 16.95 (missed) / 46.6 | 23.97 / 38.82 | extracted | C3; E2 |
| the same on the schematic | at least 20 / 20 | 27.0 / 36.1 | 20.9 / 44.5 | 27.1 / 35.2 | schematic, first-cut stage | C2 |
| ring tuning, lowest steady / highest | at most 2 / at least 12 MHz | 0 / 22.90 | 0 / 16.23 | 0.625 / 26.08 | extracted | C7 (C6, before the sources ramped: 0 / 22.87, 0 / 16.18, 0.632 / 26.32) |
| the same on the first-cut drawn core | at most 2 / at least 12 MHz | 0 / 27.19 | 0 / 14.55 | 0.895 / 35.94 | extracted | C3 |
| the same on the schematic | at most 2 / at least 12 MHz | 0 / 41.70 | 0 / 21.31 | 1.355 / 57.12 | schematic, first-cut stage | R2 |
| DAC settling from `en` to half an LSB at code 64, 10 / 2.5 MHz point (`dac_settle_10`, `dac_settle_2m5`, own rows) | at most 50 / 80 us | 40.38 / 73.79 us | 38.63 / 71.34 us | 43.74 / 74.46 us | extracted | W1 |
| charge-pump buffer phase margin | at least 45 deg | 89.6 | 89.3 | 90.2 | schematic | C6; C3 the same |
| mixer common-mode loop phase margin | at least 45 deg | 75.1 | 79.2 | 72.5 | schematic | C6; C3 the same |
| bias start-up: settling after a 10 us ramp / current | at most 10 us / at least 0.1 uA | 0 / 0.999 | 0 / 0.674 | 0 / 1.507 | schematic | C6; C3 the same |
| mixer bench: errors / smallest margin over carrier phases 0 to 90 in 15 degree steps and +/-13, quads on time and 5 degrees late (own rows) | 0 / at least 10 mV | 0 / 52.8 mV at +13 degrees, 5 late | 0 / 48.6 mV | 0 / 50.5 mV | schematic | C6; C3 the same |
| lock at 2.5 MHz: time / phase error | at most 20 us / 2 ns | 16.9 / 0.62 | not run | not run | schematic, first-cut stage | L1 |
| lock at 10 MHz | at most 20 us / 2 ns | no lock without the aid; 7.93 us / 0.49 ns with the aid of commit 3d807bd | | | schematic, first-cut stage | A1 |
| DAC DNL | at most 0.5 LSB | 0.18 (seed 1); 0.14 / 0.17 before the loop changes | | | schematic, first-cut stage | D2; D1 |
| DAC reversals | 0 | 0 (seed 1); 2 / 2 from the earlier bench, see below | | | schematic, first-cut stage | D2; D1 |
| line delay at code 0 / 127, 2.5 MHz current, line I / Q (printed) | | 139.4 / 59.1, 130.1 / 54.9 ns (seed 1) | | | schematic, first-cut stage | D2 |
| prbs10 errors, phase 0 / 45 (`prbs10`) | 0 | 0 / 0 | not run | not run | schematic, first-cut stage | T1 |
| prbs10 bits / power / smallest margin, phase 0 / 45 | at least 63 / stretch at most 200 uW | 63 / 63, 123.4 / 125.4 uW, 129.7 / 243.0 mV | | | schematic, first-cut stage | T1 |
| residual phase of line I / Q after the search at 10 MHz (`residual_i`, `residual_q`) | within 5 deg | 14.32 / 14.31 (missed) | missed on this version, no figure | missed on this version, no figure | schematic, first-cut stage at tt | K1 |
| searched code / best code by the delay fit / error before trim at code 64 (printed) | | 40 / 63 / -0.80 deg | | | schematic, first-cut stage | K1 |
| line I less line Q at 10 MHz and code 64, 20 seeds: worst / sigma / seeds outside 3 degrees (`match_iq`, `match_iq_sigma`, own rows) | within 3 deg, aim of 1 deg sigma | -1.149 / 0.69 / 0 (from -1.149 to +1.132); -4.9 / 2.49 / 5 and -6.34 / 2.88 / 7 on the earlier stages | | | extracted | C6, C7 and I3 alike; I2; I1 |
| ring at vdd - 0.25 V, core alone (`ring_top`, the core's own row) | at least 12 MHz | 22.93 | 16.18 | 26.47 | extracted | R4 |
| core: DRC / LVS / area / stage-output wiring | 0 errors / match | 0 / match / 41,740 um2 / 8.30 to 8.42 fF | | | drawn | G3 |
| model code, jitter, logic bench, flow | | not built | | | | |

The core is drawn with the two lines side by side between the ring's halves, so that a gradient across the rows reaches both lines alike, and every ring tap drives an identical buffer pair brought out of the core (`tap0_p` to `tap11_n`, with `ring_p` and `ring_n` at tap 6) for the calibration source. Every stage output is padded to the same wiring load, 8.30 to 8.42 fF, with each line's mean within 0.005 fF of the ring's. The DAC's full scale is 1.1 tuning units, raised from 0.8 for the span below 90 degrees at ss_cold. The crossings of the specification's ranges are in `doc/crossings.md` and were run on the first cut only.

Line I less line Q is what the calibration cannot trim. The delay stage, the limiter and the line masters are sized for matching: the stage's inverter and keeper devices are twice the first cut's width and length, its nMOS starve devices 5.4 um long, the limiter's pair 32 by 0.5 um with 2.7 by 2.25 um loads, and the masters 2.55 by 17 um and 7.2 by 16 um. The ring keeps the lines' stage, and its tuning masters grew to nine and six units, which holds the poles of its bias nodes at 3.4 and 2.3 MHz at the 10 MHz point (run B1, `doc/budgets.md`). On the extraction the sigma of line I less line Q is 0.69 degrees over 20 seeds, every seed within 1.15 degrees (run I3), against 2.49 and 2.88 degrees on the earlier stages (runs I2 and I1). The core's area doubled to 41,740 um2 for it, mostly in the tuning cell. Power at 40 Mb/s at tt rose from 191.5 uW on the first-cut stage (run E1) to 282.4 uW (run C6), within the 450 uW limit; how the rise splits between the blocks was not measured.

In run C1 at ss_cold and carrier phase 0 the operating point failed, and ngspice fell back to a transient one that dropped the initial tuning voltage. The ring and both lines then ran without current, and both lines' quad drives sat at 0 V for the whole run. The cause was the loop filter's knee follower, whose tail and output were held only by leakage while en is high. They are now clamped, the prbs deck stops on a failed operating point instead of falling back, and run C2 gives 0 errors at every corner and phase. The prbs benches now start the reference on the ring's first edge and print the longest PFD pulse over the counted bits: it stays near 2.5 ns at tt but reaches 17 ns at ss_cold and 26 ns at ff_hot, where Vtune swings by 68 mV, so the loop is not yet quiet there (listed). The DAC reversals of run D1 fall at codes 0, 7 and 8, where the bench stepped codes 400 ns apart, faster than the line bias settles at the 2.5 MHz current. The bench now starts each code from its own operating point, and run D2 finds no reversal on seed 1. The same seed shows line I 9.3 ns slower than line Q at code 0, about 8 degrees of the 2.5 MHz tone, which is listed until the residual rows bound it.

In run C5 the front-end fit at ss_cold rested on an operating point that had failed with both limiters held by .ic and had fallen back to a transient one, and it gave code 0. The front-end deck now holds only the ring's stage 0 and the PFD, every deck the benches run stops on a transient operating point instead of going on, and run P3 gives 0 errors at ss_cold at both phases with code 51 (`doc/failures.md`).

Rows run A1, C2, C3, D1, D2, E1, E2, F1, K1, L1, P2, R2, S1 and T1 were run on the first-cut stage and limiter with the DAC's full scale at 0.8 times the ring's current, and, where extracted, on the core's earlier four-row drawing; T1, K1, D1, D2, L1, C2 and S1 ran on commits d1a2bd8, e35fb21 and earlier, and A1 on commit 3d807bd, all before the stage was resized and the core redrawn. They have not been rerun on this version unless a C6 figure stands beside them. Power at 10 Mb/s has not been run on this version: run T1's 123.4 uW is the first-cut stage's, and the resized stage raised power at 40 Mb/s at tt from 191.5 to 282.4 uW (runs E1 and C6), so this version is expected to draw more at 10 Mb/s than T1 shows; by how much has not been measured.

Runs:
- C12: `.ci/run` in a clean clone of commit b373fa2 (the circuits and benches of C9 to C11; later commits change documents only) with an empty HOME, started 2026-12-23 01:51 with nothing else running on the 8 cores: 6072 s, `signoff/core.toml` SIGNOFF PASS, `signoff/qshift.toml` SIGNOFF OPEN (18 of 36 items passed, every failed row listed); every figure of its report equals C11's.
- C11: `.ci/run` in a clean clone of commit 228bdaf (the circuits and benches of C9 and C10; later commits change documents only) with an empty HOME, started 2026-12-23 00:01 with nothing else running on the 8 cores: 6037 s, `signoff/core.toml` SIGNOFF PASS, `signoff/qshift.toml` SIGNOFF OPEN (18 of 36 items passed, every failed row listed), the lock comparison passed in both, about 740 CPU-minutes on the benches of `signoff/qshift.toml` read from the run folders' file times (`prbs40` 64.8 to 82.1 minutes a run, 449 in all). The figure its report gives for each row (the worst over the row's runs: errors, bits, power, span, ring tuning, stability, start-up, mixer, PFD pulse, match and DAC settling) agrees with runs C6, C7 and W1 to the digit printed here; its other printouts were not compared.
- C10: `.ci/run` in a clean clone of commit 1833630 (the circuits and benches of C9; later commits change documents only) with an empty HOME, started 2026-12-22 20:10: 3951 s, `signoff/core.toml` SIGNOFF PASS, `signoff/qshift.toml` SIGNOFF OPEN (18 of 36 items passed, every failed row listed), the lock comparison passed in both. Its `dac_settle` figures agree with run W1 to the printed digit; no other figure was compared.
- C9: `.ci/run` (`make check`) in a clean clone of commit 9802950 with an empty HOME, started 2026-12-22 18:54 with nothing else running on the 8 cores: 3946 s, `signoff/core.toml` SIGNOFF PASS and `signoff/qshift.toml` SIGNOFF OPEN (18 of 36 items passed, the two `dac_settle` rows among them, every failed row listed), about 476 CPU-minutes on the benches of `signoff/qshift.toml` read from the run folders' file times (`prbs40` 41.1 to 54.6 minutes a run, 291 in all; `dac_settle` 19.5). Its `dac_settle` figures agree with run W1 to the printed digit; no other figure was compared.
- W1: `signoff sim signoff/qshift.toml dac_settle --corner tt,ss_cold,ff_hot --at ftone=10e6,2.5e6 --samples 0 -j 6` on commit 095b5b9, 19 CPU-minutes for the six runs. Its tuning search put the ring at 10.20, 9.54 and 9.82 MHz (tt, ss_cold, ff_hot) for the 10 MHz point and 2.47, 2.49 and 2.51 MHz for the 2.5 MHz point.
- C7: `.ci/run` (`make check`) in a clean clone of commit 928e8c6 with an empty HOME, started 2026-12-22 05:32 with nothing else running on the 8 cores: 4553 s, `signoff/core.toml` SIGNOFF PASS and `signoff/qshift.toml` SIGNOFF OPEN (16 of 34 items passed, every failed row listed). The figures in its table of values (errors, bits, power at tt, PFD pulse, span, match, mixer, stability and start-up) agree with run C6 to the printed digit, as does all that prbs40 printed at ss_cold and phase 0; its other prbs40 printouts (margin, Vtune swing, code and power at ss_cold and ff_hot) were not compared before its folder was removed. No operating point fell back.
- R5: `signoff sim signoff/qshift.toml ring --corner ss_cold` and `signoff sim signoff/core.toml ring_top --corner tt,ss_cold,ff_hot -j 3` on the benches of commit 928e8c6, which ramp the tuning voltage and the line inputs with the supply, on the extraction of the same core: every operating point converged without continuation; the ring reads 0 / 16.23 MHz at ss_cold (16.18 in run C6), and ring_top 22.93, 16.18 and 26.47 MHz, as in run R4.
- C6: `.ci/run` (`make check`) in a clean clone of commit f79c66c with an empty HOME, started 2026-12-22 04:16 with nothing else running on the 8 cores: 3431 s, `signoff/core.toml` SIGNOFF PASS and `signoff/qshift.toml` SIGNOFF OPEN (16 of 34 items passed, every failed row listed), about 421 CPU-minutes (`doc/budgets.md`). The sign-off tool noted that the ring bench's operating point at ss_cold converged only by ngspice's transient fallback; the ring benches were mended for it (`doc/failures.md`, run R5).
- P3: `signoff sim signoff/qshift.toml prbs40 --corner ss_cold -j 2` on commit f79c66c, started 2026-12-22 03:26 on a machine running nothing else but short operating-point decks for its first 10 minutes: 44 and 47 minutes of wall time for phases 0 and 45, one core each, about 10 of them in the tuning and code search.
- C5: `.ci/run` (`make check`) in a clean clone of commit 9fe0b30 with an empty HOME, started 2026-12-22 01:54. `signoff/core.toml` ended SIGNOFF PASS. The machine was shut down while the prbs40 decks at ss_cold ran, so the run has no verdict and no wall time; its span, ring and prbs40 figures at tt and ff_hot were read from its log while it ran, and its ss_cold front-end fit had failed (above).
- I3: `signoff sim signoff/qshift.toml match --corner tt -j 6` on commit c1a0048 (the redrawn core of this version), 20.7 CPU-minutes.
- R4: `signoff sim signoff/core.toml ring_top --corner tt,ss_cold,ff_hot -j 2` on commit c1a0048.
- G3: `make layout` and `make pex` on commit c1a0048, then `python3 layout/stage_caps.py`; 684 devices after merging.
- B1: `benches/bias_pole.sp` at tt, ss_cold and ff_hot on the extraction of commit c1a0048, run through a scratch copy of `signoff/qshift.toml` with that bench added (`signoff sim ... bias_pole --samples 0 --at vt=0.6528`).
- C4: `.ci/run` (`make check`) in a clean clone of commit 0862905 (the circuits of this version; later commits change documents and the pending list) with an empty HOME, started 2026-12-22 00:02, with up to three simulations of a helper sharing the 8 cores for its first 45 minutes. `signoff/core.toml` ended SIGNOFF PASS. The machine was shut down before `signoff/qshift.toml` finished, and its log went with it, so that run has no verdict and no wall time. The C4 figures above were read from its log while it ran; its prbs40, power and match figures were never read.
- I1: `signoff sim signoff/qshift.toml match --corner tt -j 3` on commit 0864ea2, the first-cut core in its earlier four rows (line I, ring, ring, line Q), 44.7 CPU-minutes on a machine running up to six other simulations.
- I2: the same on commit b441bbe (lines side by side, resized limiter, DAC full scale 0.8 times the ring's current).
- N1: `signoff sim signoff/qshift.toml span --corner ss_cold` on commit b441bbe, and on a scratch copy of it with MP6 at 6.6 um in the schematic and the layout table, as commit c4e7c1b has it.
- R3: `signoff sim signoff/core.toml ring_top --corner ss_cold` on commit b441bbe.
- G2: `make layout` and `make pex` on commit 4c56d50, then `python3 layout/stage_caps.py`.
- C3: `.ci/run` (`make check`) in a clean clone of commit 2c10774 on 2026-12-21 with an empty HOME and no other simulation on the machine: 3433 s, SIGNOFF OPEN for `signoff/core.toml` and `signoff/qshift.toml`, every failed row listed. Its prbs40 and span figures agree with runs E1 and E2 to the printed digit.
- E1: `signoff sim signoff/qshift.toml prbs40 --corner tt` and `--corner ss_cold,ff_hot` (`--samples 0 -j 2` and `-j 4`) on 2026-12-21, on the benches and netlists of commit 6fcd307 with the core's layout key set in a scratch copy of the configuration, as this version sets it in `signoff/qshift.toml`, on a machine running up to twelve simulations.
- E2: `signoff sim signoff/qshift.toml span ring --corner tt,ss_cold,ff_hot --samples 0 -j 3` the same way, with the ring bench of commit e52209e.
- P2: `signoff sim signoff/qshift.toml prbs40 --corner tt --samples 0 -j 2` on commit 48eea91 (schematic), the first run with the front-end decks on `qshift` and the limiter and PFD states held through the operating point.
- F1: the front-end fit and 18 operating points of the prbs40 deck at tt, ss_cold and ff_hot, run by hand from the project's own functions on the same commit; every operating point converged by gmin stepping.
- R2: `signoff sim signoff/qshift.toml ring --corner C --samples 0 -j 1` at each corner on commit e52209e (schematic), 16.2, 11.1 and 25.9 CPU-minutes at tt, ss_cold and ff_hot.
- M2: `signoff sim signoff/qshift.toml mixer --corner tt --samples 0 -j 3` on commit f08cf57, the first run with one run per carrier case (18 runs), which gave the same margins as C2.
- A1: the lock bench on `qshift` with the acquisition aid, on commit 3d807bd, `signoff sim benches/long.toml lock --corner tt --at fref_mhz=10` (54.6 CPU-minutes); that commit is in the history but its changes are not in this version.
- G1: `make layout` and `make pex` on commit 8ef802e, then `python3 layout/stage_caps.py`.
- C2: `.ci/run` (`make check`) in a clean clone of commit df1024b on 2026-12-21 with an empty HOME, which ran `signoff run signoff/qshift.toml` at all three corners and ended SIGNOFF OPEN with every failed row listed.
- C1: `make check` in a clean clone of commit 73140e6 on 2026-12-21, which ran `signoff run signoff/qshift.toml` at all three corners (72.6 minutes of wall time, 381 CPU-minutes, on a machine that also ran three other simulations). Its verdict was SIGNOFF FAIL only because the bias fault's patch no longer applied to the redrawn bias schematic; every failed row was listed.
- P1: `signoff sim signoff/qshift.toml prbs40 --corner ss_cold --out build/runs/prbs40_ss -j 2` on commit e7f3113 on 2026-12-21, the first run with the follower clamps.
- T1: `signoff sim benches/long.toml prbs10 --corner tt -j 2` on commit d1a2bd8 on 2026-12-21, about 57 CPU-minutes a phase (20 for the tuning and code search, 37 for the PRBS deck).
- K1: `signoff sim benches/long.toml cal --corner tt --samples 0 -j 1` on 2026-12-21, with the circuits of commit d1a2bd8 and the bench of commit 4e85159, which timed each line from both sides of its output (the benches now time it from the difference again, see `signoff/pending`). About 70 minutes on one core. An earlier run on d1a2bd8 stopped with no crossing found, because the search stepped the wrong way below the trip point.
- M1: `signoff sim signoff/qshift.toml mixer --corner tt` on 2026-12-21, the first version of the phase sweep; its printed worst lateness was wrong (a variable named lt), the margins and errors were not affected.
- L1: `signoff sim benches/long.toml lock --corner tt --at fref_mhz=2.5` on the mended loop without the line cascodes, which do not touch the loop.
- D1: `signoff sim benches/long.toml dac --corner tt --samples 2` on commit e0ed180, before the loop and cascode changes.
- D2: `signoff sim benches/long.toml dac --corner tt --samples 2 -j 1` on commit e35fb21. Seed 1 finished and seed 2 was stopped to free a core for CI. The post script was run by hand on seed 1's data (`SIGNOFF_DIR=... python3 benches/dac_post.py`), because the sign-off tool was stopped with seed 2.

### Block benches outside sign-off

These were run on 2026-12-20, before the averager's hold devices and the loop and tuning changes. The mixer bench, then at four carrier cases (0 / 54.0, 0 / 58.3 and 0 / 47.9 mV at tt, ss_cold and ff_hot), now sweeps the carrier phase and runs in sign-off.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator alone (scratch deck) | resolve time for 10 mV | 0.56 ns | 0.86 ns | 0.43 ns |
| comparator, 10 mismatch samples at tt (scratch deck) | offset sigma | 1.6 mV | | |

### Whole sequence

`make system` (enable, lock at 10 MHz, search by `qshift_sar` in Verilator through d_cosim, exit, 127 PRBS7 bits at 40 Mb/s counted from `done`) ran to the end at tt as run S1: `make system CORNER=tt OPTIONS="method=trap reltol=1e-3"` on the netlists of commit d1a2bd8 (the first-cut stage, not rerun on this version), started 2026-12-21. Its result script then stopped on a numpy integer it could not write, and the same code judged the waveform again with `python3 benches/system.py --corner tt --options "method=trap reltol=1e-3" --post-only` after the fix.

| Figure | S1 |
|---|---|
| bit errors / bits counted from `done` | 0 / 127 |
| searched code / best code from the delay fit at tt | 126 / 61 |
| locked before the search started (15 us) | no: C1 stood at 0.18 V 1 us after enable, and the ring ran at 2.2 MHz when the search began; it reached 10.0 MHz about 29 us after enable, during the search |
| railed | no |
| CPU time | 13,615 s (227 minutes) for 42.1 us, 5.4 CPU-minutes per us |

`make system` now raises `start` 70 us after `en`, as the operating sequence gives for a 10 MHz tone, and has not been run with that start, which lengthens the run to about 100 us of circuit time (about nine CPU-hours at S1's rate). That start assumes lock within 20 us. The loop of this version took about 29 us in S1, so a run may start the search about 41 us after lock, short of the 50 us the operating sequence asks; the run prints its lock time (`lock_us`) beside its result. In S1 the loop did not lock within 20 us, because the acquisition aid is not in this version and the knee follower leaves C1 under the knee at enable (see `signoff/pending`). The search therefore ran on a ring that was still slewing and ended at code 126, 65 codes from the best code, and the 127 bits still came out without error once the ring had locked. Earlier runs on 2026-12-20 (gear, reltol=1e-4) and 2026-12-21 (first-cut loop) were stopped unfinished.

### CI time

`.ci/run` in a clean clone of commit 928e8c6 with an empty HOME took 4553 s (76 minutes) on 2026-12-22 with nothing else on the 8 cores, and ended SIGNOFF OPEN (run C7). That is within CI's 120-minute limit but over the 60-minute bound and the 30-minute aim. Run C6, on commit f79c66c, whose benches differ only in the ring benches' start, took 3431 s (57 minutes) on the same machine a little earlier. The two runs printed the same figures wherever they were compared (run C7 below), yet C7's runs took longer: each `prbs40` run took 56 to 69 minutes against 38 to 50 in C6, and `span` 16 to 21 minutes against 11 to 14. One reading of the process table during C7 showed each ngspice run at 83 to 92% of a core with nothing else running, so the difference, about 40%, lies in the machine rather than in the decks. The run is long because of the six whole-circuit PRBS runs (385 of C7's about 574 CPU-minutes, 266 of C6's 421), each of which repeats the tuning search and code fit that the other phase at its corner also runs. The longest single bench is `prbs40` at ff_hot, phase 45: 68.6 minutes in C7, 49.6 in C6. Run C9, on commit 9802950 with the `dac_settle` rows added, took 3946 s (66 minutes) and about 476 CPU-minutes on the same machine. Run C11, with the same decks, took 6037 s (101 minutes) and about 740 CPU-minutes, each `prbs40` run 65 to 82 minutes, with the same figures wherever compared: each bench took 35 to 67% longer than in C9, so the machine's rate varies that much between runs. At C11's rate CI spends more than the 480 CPU-minutes of its bound and comes within 19 minutes of its 120-minute limit. `doc/budgets.md` lists every bench's cost. `.ci/run` prints its wall time as its last line.

## Using it

Two commands set up and run everything on a fresh machine of this kind (Debian with the EDA tools and the IHP PDK under `$PDK_ROOT`):

    bash .ci/run        # installs what it uses, then make check
    make sim CORNER=tt RATE=40

| Target | What it does |
|---|---|
| `make sim CORNER=tt RATE=40` | PRBS through the whole demodulator at one corner and rate (both carrier phases), errors, power, smallest decision margin, and an eye diagram in `doc/eye_prbs40_tt.png` |
| `make check` | builds the netlists, runs the tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` |
| `make test` | the measurement tests (pytest) and the search logic's testbench (Icarus) |
| `make system` | the whole sequence on transistors with the search logic co-simulated through d_cosim and Verilator; `OPTIONS="method=trap reltol=1e-3"` sets the run's integration |
| `make cal CORNER=ss_cold` | the calibration bench at one corner |
| `make layout` | draws the core in Magic (`layout/core.tcl`) and runs DRC and LVS through `signoff run signoff/core.toml` |
| `make pex` | extracts the drawn core's capacitance to `build/extracted/core.spice`; `python3 layout/stage_caps.py` prints each stage output's wiring |

`make cal` is built but its rows still miss, and `make model` and `make datasheet` of the specification are not yet built; `signoff/pending` lists what is missing.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). `make check` runs it on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason and best figure of each row.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics (bias, pfd, chargepump, loopfilter, tuning, delaycell, dac, gilbert, cmfb, averager, comparator, calsine, calmux) |
| `spice/` | hand-written levels above: ring, line, core, mixer, qshift |
| `rtl/` | search logic `qshift_sar.sv` and its co-simulation wrapper |
| `benches/` | ngspice decks (among them `match.sp`, line I against line Q, and `ring_top.sp`, the core's own row), their post scripts, and the command benches `prbs.py`, `cal.py`, `system.py` |
| `python/qshift/` | phase and delay measurement, bench helpers |
| `tests/` | tests of the measurement code and the search logic; inputs in `tests/cases/` |
| `layout/` | the core's Magic script, the EXTBlock step for its GDS, the stage-load report and the layout picture's generator |
| `signoff/` | sign-off configurations (`qshift.toml` for the whole macro, `core.toml` for the drawn core's DRC, LVS, extraction and its top frequency), the locked limits, the pending list |
| `doc/` | design review table, failure log, budgets, crossings, layout notes and picture (`core_layout.png`, made by `layout/render.py`) |

The leaf schematics of bias, delaycell, tuning, dac, gilbert, cmfb, averager, comparator, calsine and calmux are drawn with wires between their devices. Those of chargepump, loopfilter and pfd still join their devices by net labels, which is listed as open.
