#!/usr/bin/env python3
"""Writes the waveform cases of test_measure.py in ngspice's wrdata layout."""
import math
import os

here = os.path.dirname(os.path.abspath(__file__))

# two 10 MHz tones, q 25 ns (90 degrees) behind i
rows = ["time v(i) v(q)"]
points = 4001
for k in range(points):
    t = k * 400e-9 / (points - 1)
    i = math.sin(2 * math.pi * 10e6 * (t - 5e-9))
    q = math.sin(2 * math.pi * 10e6 * (t - 30e-9))
    rows.append(f"{t:.6e} {i:.6e} {q:.6e}")
with open(os.path.join(here, "tone_90deg.txt"), "w") as handle:
    handle.write("\n".join(rows) + "\n")

with open(os.path.join(here, "garbled.txt"), "w") as handle:
    handle.write("time v(i) v(q)\n0.0 0.1 0.2\n1e-9 0.2 oops\n")

with open(os.path.join(here, "header_only.txt"), "w") as handle:
    handle.write("time v(i) v(q)\n")
