#!/usr/bin/env python3
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from qshift.measure import MeasureError, crossings, read_wrdata

FAULT = -1.0


def step_table(folder):
    paths = glob.glob(os.path.join(folder, "ring_*.dat"))
    paths.sort(key=lambda path: int(re.search(r"ring_(\d+)\.dat$", path).group(1)))
    table = []
    for path in paths:
        data = read_wrdata(path)
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else max(data["v(ring_p)"])
        edges = crossings(data["time"], data["v(ring_p)"], vdd / 2, "rise")
        # the early edges come while the tuning mirrors settle after enable
        steady = edges[-3:] if edges.size >= 4 else edges[1:]
        if steady.size >= 2:
            frequency = (steady.size - 1) / (steady[-1] - steady[0]) / 1e6
        else:
            frequency = 0.0
        table.append((float(data["v(vtune)"][-1]), frequency))
    if len(table) < 2:
        raise MeasureError("fewer than two tuning steps")
    return table


def crossing_point(table, target):
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if f0 < target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0), (f1 - f0) / (v1 - v0)
    return FAULT, FAULT


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = step_table(folder)
    except MeasureError as error:
        print("ring: %s" % error, file=sys.stderr)
        print("f_low_mhz = 1000")
        print("f_high_mhz = %g" % FAULT)
        print("f_low_running_mhz = %g" % FAULT)
        print("falls = 1000")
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
