#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift.measure import MeasureError, delay, period, phase_deg, read_wrdata

TONES = ((2.5, "2m5"), (5.0, "5m"), (10.0, "10m"))
CODES = (0, 127)
FAULT = -1000.0


def phases(path, tone_mhz):
    data = read_wrdata(path)
    t = data["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", np.max(data["v(ring_p)"])))
    ring = period(t, data["v(ring_p)"], vdd / 2, "rise")
    tone = data["v(tone_p)"] - data["v(tone_n)"]
    result = {}
    for line in ("i", "q"):
        lag = delay(t, tone, data[f"v(lo{line}_p)"], 0.0, vdd / 2, "rise")
        result[line] = phase_deg(lag, ring)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    minus = []
    plus = []
    for index, (tone_mhz, label) in enumerate(TONES):
        for code in CODES:
            try:
                found = phases(os.path.join(folder, f"span_{index}_{code}.dat"), tone_mhz)
            except MeasureError as error:
                print("span: %g MHz code %d: %s" % (tone_mhz, code, error), file=sys.stderr)
                found = {"i": FAULT, "q": FAULT} if code == 0 else {"i": -FAULT, "q": -FAULT}
            for line, value in found.items():
                print("phase_%s_%s_code%d_deg = %.4g" % (line, label, code, value))
                (plus if code == 0 else minus).append(value - 90.0 if code == 0 else 90.0 - value)
    print("minus_deg = %.4g" % min(minus))
    print("plus_deg = %.4g" % min(plus))


if __name__ == "__main__":
    main()
