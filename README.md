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

Figures come from `signoff run signoff/qshift.toml` and `make` targets; each names its run. "Schematic" means the xschem and SPICE netlists with estimated wire loads, simulated in ngspice 45 on the PDK's models. No figure below comes from the model, which is not built yet.

RESULTS_TABLE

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
