#!/usr/bin/env python3
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from qshift.measure import MeasureError, read_wrdata

LEAD_BITS = 16


def main(folder, output):
    runs = sorted(glob.glob(os.path.join(folder, "*", "prbs.txt")))
    if not runs:
        raise MeasureError(f"no prbs.txt under {folder}")
    figure, axes = plt.subplots(1, len(runs), figsize=(4.5 * len(runs), 3.4), squeeze=False)
    for axis, path in zip(axes[0], runs):
        vectors = read_wrdata(path)
        log = open(os.path.join(os.path.dirname(path), "prbs.sp")).readline()
        rate = float(re.search(r"prbs at ([0-9.]+) Mb/s", log).group(1))
        bit_time = 1e-6 / rate
        t = vectors["time"]
        keep = t >= LEAD_BITS * bit_time
        folded = np.mod(t[keep], 2 * bit_time)
        # draw each two-bit trace separately
        cut = np.nonzero(np.diff(folded) < 0)[0] + 1
        for piece_t, piece_v in zip(np.split(folded, cut), np.split(vectors["margin"][keep], cut)):
            axis.plot(piece_t * 1e9, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
        for k in (0, 1):
            axis.axvline((k + 0.9) * bit_time * 1e9, color="tab:red", linewidth=0.8)
        axis.set_xlabel("time in two bits (ns)")
        axis.set_ylabel("comparator input (mV)")
        axis.set_title(os.path.basename(os.path.dirname(path)).replace("_", " "), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"eye diagram: {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (MeasureError, OSError, AttributeError) as error:
        print(f"eye: {error}", file=sys.stderr)
        sys.exit(1)
