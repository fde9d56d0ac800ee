#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift.measure import MeasureError, crossings, pair_edges, period, phase_deg, read_wrdata, wrap_deg

TONE_HZ = 10e6
# lags of the counted periods may spread by this much; more means the line bias is still moving
SPREAD_DEG = 0.5


def line_lags(t, tone, p, n, level, after):
    """Lag of each line edge behind the tone's crossing of the same sense, both senses averaged."""
    lags = {}
    for edge in ("rise", "fall"):
        ends = pair_edges(t, p, n, level, edge)
        lags[edge] = []
        for start in crossings(t, tone, 0.0, edge):
            later = ends[ends > start]
            if start >= after and later.size:
                lags[edge].append(wrap_deg(phase_deg(later[0] - start, 1.0 / TONE_HZ)))
    count = min(len(lags["rise"]), len(lags["fall"]))
    if count < 2:
        raise MeasureError("fewer than two line edges of each sense after the start")
    return 0.5 * (np.array(lags["rise"][:count]) + np.array(lags["fall"][:count]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = read_wrdata(os.path.join(folder, "match.dat"))
    t = data["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the last three tone periods, after the ring has started
    after = t[-1] - 3.05 / TONE_HZ
    tone = data["v(tone_p)"] - data["v(tone_n)"]
    ring = period(t, data["v(ring_p)"], vdd / 2, "rise", after=after)
    mean = {}
    for line in ("i", "q"):
        lags = line_lags(t, tone, data[f"v(lo{line}_p)"], data[f"v(lo{line}_n)"], vdd / 2, after)
        if np.ptp(lags) > SPREAD_DEG:
            raise MeasureError(f"line {line} moves by {np.ptp(lags):.3f} degrees over the counted periods")
        mean[line] = float(np.mean(lags))
    print("ring_mhz = %.5g" % (1e-6 / ring))
    print("phase_i_deg = %.5g" % mean["i"])
    print("phase_q_deg = %.5g" % mean["q"])
    print("iq_deg = %.4g" % (mean["i"] - mean["q"]))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"match: {error}", file=sys.stderr)
        sys.exit(1)
