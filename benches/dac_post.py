#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift.measure import MeasureError, delay, read_wrdata

CODES = 128
FAULT = 1000.0


def linearity(path):
    try:
        current = np.loadtxt(path, ndmin=2)[:, -1]
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if current.size != CODES or not np.all(np.isfinite(current)):
        raise MeasureError(f"{path}: {current.size} codes")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"{path}: no output range")
    dnl = np.diff(current) / lsb - 1.0
    inl = (current - current[0]) / lsb - np.arange(CODES)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), lsb


def line_delays(folder, vdd):
    delays = {"i": [], "q": []}
    for code in range(CODES):
        data = read_wrdata(os.path.join(folder, f"dac_line_{code}.dat"))
        t = data["time"]
        for line in ("i", "q"):
            tone = data[f"v(l{line}_p)"] - data[f"v(l{line}_n)"]
            delays[line].append(delay(t, tone, data[f"v(lo{line}_p)"], 0.0, vdd / 2, "rise"))
    return delays


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst_dnl = worst_inl = 0.0
    for label in ("2m5", "10m"):
        try:
            dnl, inl, lsb = linearity(os.path.join(folder, f"dac_{label}.dat"))
        except MeasureError as error:
            print("dac: %s" % error, file=sys.stderr)
            dnl = inl = FAULT
            lsb = 0.0
        print("lsb_%s_na = %.4g" % (label, lsb * 1e9))
        worst_dnl = max(worst_dnl, dnl)
        worst_inl = max(worst_inl, inl)
    print("dnl_lsb = %.4g" % worst_dnl)
    print("inl_lsb = %.4g" % worst_inl)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        delays = line_delays(folder, vdd)
    except (KeyError, ValueError, MeasureError) as error:
        print("dac: %s" % error, file=sys.stderr)
        print("reversals = %d" % CODES)
        return
    reversals = sum(1 for code in range(1, CODES)
                    if delays["i"][code] >= delays["i"][code - 1] or delays["q"][code] >= delays["q"][code - 1])
    for line in ("i", "q"):
        print("delay_%s_code0_ns = %.4g" % (line, delays[line][0] * 1e9))
        print("delay_%s_code127_ns = %.4g" % (line, delays[line][-1] * 1e9))
    print("reversals = %d" % reversals)


if __name__ == "__main__":
    main()
