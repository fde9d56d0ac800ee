#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift.measure import MeasureError, crossings, read_wrdata, settle_time

# half an LSB at code 64
FRACTION = 0.5 / 64
# the last stretch of the run must already be flat
TAIL_S = 30e-6
# the old sequence's start of the search, for the fraction printed
EARLY_S = 15e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(os.path.join(folder, "dac_settle.dat"))
    t = data["time"]
    enable = crossings(t, data["v(en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise MeasureError(f"en rose {enable.size} times")
    times = {}
    for line in ("i", "q"):
        current = data[f"i(vm{line})"]
        times[line] = settle_time(t, current, enable[0], FRACTION, TAIL_S)
        early = float(np.interp(enable[0] + EARLY_S, t, current)) / current[-1]
        print(f"final_{line}_ua = {1e6 * abs(current[-1]):.4g}")
        print(f"fraction_15us_{line} = {early:.3g}")
    print(f"settle_us = {1e6 * max(times.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"dac_settle: {error}", file=sys.stderr)
        sys.exit(1)
