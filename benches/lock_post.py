#!/usr/bin/env python3
import cmath
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift.measure import MeasureError, crossings, longest_high, read_wrdata

LOCK_NS = 2.0
LAST_CYCLES = 8

# rppd sheet resistance and its temperature coefficient, cap_cmim density, per kit corner
SHEET_OHM = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
SHEET_TC = 170e-6
CMIM_F_PER_UM2 = {"cap_typ": 1.5e-15, "cap_bcs": 1.35e-15, "cap_wcs": 1.65e-15}


def lock_figures(data):
    t = data["time"]
    vdd = float(np.max(data["v(en)"]))
    enable = crossings(t, data["v(en)"], vdd / 2, "rise")
    if enable.size == 0:
        raise MeasureError("en never rises")
    start = enable[0]
    refs = crossings(t, data["v(ref)"], vdd / 2, "rise")
    refs = refs[refs > start]
    feedback = crossings(t, data["fb"], vdd / 2, "rise")
    if refs.size < 2 * LAST_CYCLES or feedback.size == 0:
        raise MeasureError("too few edges after en")
    reference_period = float(np.mean(np.diff(refs)))

    # signed error from each reference edge to the nearest feedback edge
    errors = []
    for edge in refs:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        error = nearest - edge
        errors.append(error if abs(error) < reference_period / 2 else reference_period / 2)
    errors = np.abs(np.array(errors)) * 1e9

    outside = np.nonzero(errors >= LOCK_NS)[0]
    first_locked = outside[-1] + 1 if outside.size else 0
    if refs.size - first_locked < LAST_CYCLES:
        raise MeasureError("phase error never stays under %g ns" % LOCK_NS)
    lock_time = refs[first_locked] - start

    # longest pump pulse once locked, so that a chattering aid shows
    locked_from = refs[-LAST_CYCLES]
    pulse = max(longest_high(t, data[name], vdd / 2, locked_from, t[-1]) for name in ("v_up", "v_dn"))

    vtune = data["v_tune"]
    final = float(np.mean(vtune[t >= locked_from]))
    peak = float(np.max(vtune[t >= start]))
    return {
        "time_us": lock_time * 1e6,
        "phase_error_ns": float(np.max(errors[-LAST_CYCLES:])),
        "pulse_ns": pulse * 1e9,
        "overshoot_mv": max(peak - final, 0.0) * 1e3,
        "vtune_mv": final * 1e3,
        "reference_period": reference_period,
        "locked_from": locked_from,
    }


def acquisition(data):
    """Highest ring frequency after enable, and how far C1 sits under the knee when en rises."""
    t = data["time"]
    vdd = float(np.max(data["v(en)"]))
    enable = crossings(t, data["v(en)"], vdd / 2, "rise")
    if enable.size == 0:
        raise MeasureError("en never rises")
    feedback = crossings(t, data["fb"], vdd / 2, "rise")
    feedback = feedback[feedback > enable[0]]
    peak = float(np.max(1.0 / np.diff(feedback))) if feedback.size > 1 else 0.0
    under = float(np.interp(enable[0], t, data["v_knee"] - data["v_zero"]))
    return {"peak_mhz": peak / 1e6, "c1_under_knee_mv": under * 1e3}


def ring_gain(data, reference_period, start):
    """Ring gain in Hz/V from cycles within 30% of the reference frequency."""
    t = data["time"]
    vdd = float(np.max(data["v(en)"]))
    edges = crossings(t, data["fb"], vdd / 2, "rise")
    edges = edges[edges > start]
    if edges.size < 4:
        raise MeasureError("too few ring edges for the ring gain")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (data["v_tune"][1:] + data["v_tune"][:-1]))))
    at_edges = np.interp(edges, t, area)
    frequency = 1.0 / np.diff(edges)
    vtune = np.diff(at_edges) / np.diff(edges)
    near = np.abs(frequency * reference_period - 1.0) < 0.3
    if np.count_nonzero(near) < 4 or np.ptp(vtune[near]) < 0.02:
        raise MeasureError("the tuning voltage spans too little near lock for the ring gain")
    slope, _ = np.polyfit(vtune[near], frequency[near], 1)
    return float(slope)


def filter_values(folder):
    """Loop filter R, C1 and C2 from the run's own netlist and kit corner."""
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(folder, "cells.spice")) as handle:
        cells = handle.read()
    res = re.search(r"cornerRES\.lib\s+(\w+)", deck)
    cap = re.search(r"cornerCAP\.lib\s+(\w+)", deck)
    temp = re.search(r"^\.temp\s+(\S+)", deck, re.M)
    body = re.search(r"^\.subckt loopfilter .*?^\.ends", cells, re.M | re.S | re.I)
    if not (res and cap and temp and body):
        raise MeasureError("loop filter or corner not found in the run folder")
    sheet = SHEET_OHM.get(res.group(1), 260.0) * (1 + SHEET_TC * (float(temp.group(1)) - 27))
    density = CMIM_F_PER_UM2.get(cap.group(1), 1.5e-15)

    def size(name, key):
        line = re.search(r"^%s\s.*$" % name, body.group(0), re.M | re.I)
        value = re.search(r"\b%s=([0-9.eE+-]+)([munpf]?)" % key, line.group(0) if line else "")
        if not value:
            raise MeasureError("%s has no %s" % (name, key))
        scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[value.group(2)]
        return float(value.group(1)) * scale * 1e6

    resistance = sheet * size("XR1", "l") / size("XR1", "w")
    c1 = density * size("XC1", "w") * size("XC1", "l")
    c2 = density * size("XC2", "w") * size("XC2", "l")
    return resistance, c1, c2


def loop_margin(pump, gain, resistance, c1, c2, reference_period):
    """Crossover and phase margin of the linear loop, with the sampling lag of half a period."""
    series = c1 * c2 / (c1 + c2)

    def loop(omega):
        s = 1j * omega
        impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * series))
        return pump * gain * impedance / s

    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(loop(crossover))) - math.degrees(crossover * reference_period / 2)
    return crossover / (2 * math.pi), margin


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    failed = {"time_us": 1000.0, "phase_error_ns": 1000.0, "overshoot_mv": 1000.0}
    try:
        data = read_wrdata(os.path.join(folder, "lock.dat"))
        start = acquisition(data)
    except MeasureError as error:
        print("lock: %s" % error, file=sys.stderr)
        for name, value in failed.items():
            print("%s = %.4g" % (name, value))
        return
    for name, value in start.items():
        print("%s = %.4g" % (name, value))
    try:
        lock = lock_figures(data)
    except MeasureError as error:
        print("lock: %s" % error, file=sys.stderr)
        for name, value in failed.items():
            print("%s = %.4g" % (name, value))
        return
    for name in ("time_us", "phase_error_ns", "overshoot_mv", "pulse_ns", "vtune_mv"):
        print("%s = %.4g" % (name, lock[name]))

    # loop estimate from the ring gain and pump current seen in this run
    try:
        t = data["time"]
        locked = t >= lock["locked_from"]
        pump = float(np.mean(data["icp"][locked]))
        enable = crossings(t, data["v(en)"], float(np.max(data["v(en)"])) / 2, "rise")[0]
        gain = ring_gain(data, lock["reference_period"], enable)
        resistance, c1, c2 = filter_values(folder)
        crossover, margin = loop_margin(pump, gain, resistance, c1, c2, lock["reference_period"])
    except (MeasureError, OSError) as error:
        print("lock: no loop estimate, %s" % error, file=sys.stderr)
        return
    print("icp_ua = %.4g" % (pump * 1e6))
    print("kvco_mhz_per_v = %.4g" % (gain / 1e6))
    print("loop_fc_ratio = %.4g" % (crossover * lock["reference_period"]))
    print("loop_pm_deg = %.4g" % margin)


if __name__ == "__main__":
    main()
