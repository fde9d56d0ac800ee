#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift.measure import MeasureError, crossings, read_wrdata

START = 1e-6
STEP = 1.2e-6
SETTLE = 0.3e-6
FAULT = -1.0


def steps(data):
    t = data["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", np.max(data["v(vtune)"]) + 0.25))
    edges = crossings(t, data["v(ring_p)"], vdd / 2, "rise")
    table = []
    k = 0
    while START + STEP * (k + 1) <= t[-1] + 1e-9:
        begin = START + STEP * k + SETTLE
        end = START + STEP * (k + 1) - 0.02e-6
        vtune = float(np.interp(end, t, data["v(vtune)"]))
        inside = edges[(edges >= begin) & (edges <= end)]
        frequency = (inside.size - 1) / (inside[-1] - inside[0]) / 1e6 if inside.size >= 2 else 0.0
        table.append((vtune, frequency))
        k += 1
    if len(table) < 2:
        raise MeasureError("fewer than two tuning steps")
    return table


def crossing_point(table, target):
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if f0 < target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0), (f1 - f0) / (v1 - v0)
    return FAULT, FAULT


def main():
    try:
        table = steps(read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ring.dat")))
    except MeasureError as error:
        print("ring: %s" % error, file=sys.stderr)
        for name in ("f_low_mhz", "f_high_mhz", "f_low_running_mhz", "falls"):
            print("%s = %g" % (name, 1000.0 if name in ("f_low_mhz", "falls") else FAULT))
        return
    for vtune, frequency in table:
        print("step %.3f V: %.3f MHz" % (vtune, frequency), file=sys.stderr)
    frequencies = [frequency for _, frequency in table]
    running = [frequency for frequency in frequencies if frequency > 0]
    v_2m5, k_2m5 = crossing_point(table, 2.5)
    v_10m, k_10m = crossing_point(table, 10.0)
    print("f_low_mhz = %.4g" % min(frequencies))
    print("f_high_mhz = %.4g" % max(frequencies))
    print("f_low_running_mhz = %.4g" % (min(running) if running else 0.0))
    print("kvco_2m5_mhz_per_v = %.4g" % k_2m5)
    print("kvco_10m_mhz_per_v = %.4g" % k_10m)
    print("vtune_2m5 = %.4g" % v_2m5)
    print("vtune_10m = %.4g" % v_10m)
    print("falls = %d" % sum(1 for a, b in zip(frequencies, frequencies[1:]) if b < a))


if __name__ == "__main__":
    main()
