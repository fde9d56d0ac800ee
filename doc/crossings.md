# Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, on the schematic (estimated wire loads), with `benches/crossings.toml`, which adds these corners to the sign-off configuration:

| Corner | Transistors | Supply | Temperature | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold_hv | slow | 1.32 V | -20 C | wcs |
| ss_hot_lv | slow | 1.08 V | 85 C | wcs |
| ff_hot_lv | fast | 1.08 V | 85 C | bcs |
| ss_fastpass | slow | 1.08 V | -20 C | bcs |
| ff_slowpass | fast | 1.32 V | 85 C | wcs |

The runs were made on 2026-12-21 from commit f08cf57 (front-end decks as before the change to a `qshift` instance, which none of these benches uses).

## Commands

    C=ss_cold_hv,ss_hot_lv,ff_hot_lv,ss_fastpass,ff_slowpass
    signoff sim benches/crossings.toml startup stability --corner $C --samples 0 -j 3 --out build/runs/cross_short
    signoff sim benches/crossings.toml span ring --corner $C --samples 0 -j 2 --out build/runs/cross_span
    signoff sim benches/crossings.toml mixer --corner $C --samples 0 -j 2 --at phase=-13,0,13,45 --at late=5 --out build/runs/cross_mixer

## Results

| Bench (block) | Row | Limit | ss_cold_hv | ss_hot_lv | ff_hot_lv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|---|---|---|
| startup (bias) | bias current | at least 0.1 uA | 0.753 | 1.004 | 1.389 | 0.871 | 1.173 |
| startup (bias) | settling after the ramp | at most 10 us | 0 | 0 | 0 | 0 | 0 |
| stability (cmfb) | common-mode loop margin | at least 45 deg | 74.4 | 79.1 | 75.6 | 79.2 | 72.2 |
| stability (chargepump) | replica buffer margin | at least 45 deg | 89.6 | 90.4 | 89.7 | 88.3 | 91.4 |
| span (line, dac) | span below 90 degrees | at least 20 deg | 29.89 | **19.81** | 25.34 | 22.23 | 26.69 |
| span (line, dac) | span above 90 degrees | at least 20 deg | 39.17 | 41.53 | 37.11 | 43.68 | 35.88 |
| ring (ring, tuning) | highest frequency | at least 12 MHz | 39.71 | 21.10 | stopped | 23.86 | stopped |
| ring (ring, tuning) | lowest frequency | at most 2 MHz | 0 | 0 | stopped | 0 | stopped |
| mixer (mixer, averager, comparator) | errors, phases -13, 0, 13, 45 with the quads 5 degrees late | 0 | 0 | 0 | 0 | 0 | 0 |
| mixer | smallest margin | at least 10 mV | 47.6 | 49.0 | 55.3 | 55.2 | 44.9 |

The mixer's smallest margin falls at a carrier phase of +13 degrees at every crossing.

## Misses

- **span at ss_hot_lv.** At the 10 MHz tone and code 127 the lines delay 70.19 degrees, so the span below 90 degrees is 19.81 degrees against 20. The slow transistors at 85 C and 1.08 V give the limiter and quad driver their longest fixed delay, which the DAC's full scale (line current 1.5 times the ring's) cannot take back. Raising the DAC's full scale to 1.6 times the ring's current (the DAC bias mirror MP6 from 4.8u to 5.4u) would give about 23 degrees there at the cost of a 12% larger LSB; not yet done, so the case is listed.
- **ring at ff_hot_lv and ff_slowpass.** The ring bench stops with 'timestep too small' at the fast corners, as it does at ff_hot (tuning_low in the pending list).

The cal, dac, calpath, lock and prbs benches were not run at the crossings: each takes 35 to 75 CPU-minutes a corner, and the front end's cal and prbs decks have no bench of their own that is shorter.
