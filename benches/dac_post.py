#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift.measure import MeasureError, crossings, read_wrdata

CODES = 128
# the end codes and both sides of every carry of bits 3 to 6
LINE_CODES = sorted({0, CODES - 1} | {carry + side for bit in range(3, 7)
                                      for carry in range(1 << bit, CODES, 1 << (bit + 1)) for side in (-1, 0)})
FAULT = 1000.0


def linearity(path):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[0] != CODES or table.shape[1] < 3 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: {table.shape[0]} codes")
    worst_dnl = worst_inl = 0.0
    for current in (table[:, 1], table[:, 2]):
        lsb = (current[-1] - current[0]) / (CODES - 1)
        if lsb <= 0:
            raise MeasureError(f"{path}: no output range")
        dnl = np.diff(current) / lsb - 1.0
        inl = (current - current[0]) / lsb - np.arange(CODES)
        worst_dnl = max(worst_dnl, float(np.max(np.abs(dnl))))
        worst_inl = max(worst_inl, float(np.max(np.abs(inl))))
    return worst_dnl, worst_inl, lsb, current[-1]


def line_delays(folder, vdd):
    """Delay from the tone's first rising crossing to each line's first rising edge, per code."""
    delays = {"i": [], "q": []}
    for code in LINE_CODES:
        data = read_wrdata(os.path.join(folder, f"dac_line_{code}.dat"))
        t = data["time"]
        starts = crossings(t, data["v(tone_p)"] - data["v(tone_n)"], 0.0, "rise")
        if starts.size == 0:
            raise MeasureError(f"code {code}: no tone crossing")
        for line in ("i", "q"):
            ends = crossings(t, data[f"v(lo{line}_p)"], vdd / 2, "rise")
            later = ends[ends > starts[0]]
            if later.size == 0:
                raise MeasureError(f"line {line}: no edge at code {code}")
            delays[line].append(later[0] - starts[0])
    return {line: np.array(values) for line, values in delays.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst_dnl = worst_inl = 0.0
    for label in ("2m5", "10m"):
        try:
            dnl, inl, lsb, full = linearity(os.path.join(folder, f"dac_{label}.dat"))
        except MeasureError as error:
            print("dac: %s" % error, file=sys.stderr)
            dnl = inl = FAULT
            lsb = full = 0.0
        print("lsb_%s_na = %.4g" % (label, lsb * 1e9))
        print("full_scale_%s_ua = %.4g" % (label, full * 1e6))
        worst_dnl = max(worst_dnl, dnl)
        worst_inl = max(worst_inl, inl)
    print("dnl_lsb = %.4g" % worst_dnl)
    print("inl_lsb = %.4g" % worst_inl)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        delays = line_delays(folder, vdd)
    except (KeyError, ValueError, MeasureError) as error:
        print("dac: %s" % error, file=sys.stderr)
        print("reversals = %d" % len(LINE_CODES))
        return
    reversals = sum(1 for step in range(1, len(LINE_CODES))
                    if delays["i"][step] >= delays["i"][step - 1] or delays["q"][step] >= delays["q"][step - 1])
    for line in ("i", "q"):
        print("delay_%s_code0_ns = %.4g" % (line, delays[line][0] * 1e9))
        print("delay_%s_code127_ns = %.4g" % (line, delays[line][-1] * 1e9))
        print("smallest_step_%s_ns = %.4g" % (line, -np.max(np.diff(delays[line])) * 1e9))
    print("reversals = %d" % reversals)


if __name__ == "__main__":
    main()
