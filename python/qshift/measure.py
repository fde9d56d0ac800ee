import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header starting with time")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled sample: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform too short or time and value differ in length")
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    below = v < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    rising = below[index]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)


def period(t, v, level, edge="rise", after=0.0):
    """Mean period over the whole cycles after a given time."""
    times = crossings(t, v, level, edge)
    times = times[times >= after]
    if times.size < 2:
        raise MeasureError(f"fewer than two {edge} edges after {after:g} s")
    return (times[-1] - times[0]) / (times.size - 1)


def delay(t, a, b, level_a, level_b, edge="rise", edge_b=None, after=0.0):
    """Mean delay from each edge of a to the next edge of b."""
    starts = crossings(t, a, level_a, edge)
    ends = crossings(t, b, level_b, edge_b or edge)
    starts = starts[starts >= after]
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("no edge to measure a delay from or to")
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            delays.append(later[0] - start)
    if not delays:
        raise MeasureError("no edge of b follows an edge of a")
    return float(np.mean(delays))


def phase_deg(delay_s, period_s):
    """Phase of a delay, in degrees of the period measured in the same run."""
    if not (math.isfinite(delay_s) and math.isfinite(period_s)) or period_s <= 0:
        raise MeasureError(f"bad delay {delay_s!r} or period {period_s!r}")
    return 360.0 * delay_s / period_s


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("non-finite value")
    return max(values, key=abs)


def wrap_deg(phase):
    """Phase folded into (-180, 180]."""
    folded = math.fmod(phase, 360.0)
    if folded <= -180.0:
        folded += 360.0
    elif folded > 180.0:
        folded -= 360.0
    return folded


def lag_deg(t, a, b, period_s, level_a=0.0, level_b=0.0, after=0.0):
    """Phase by which b lags a, from rising crossings, folded into (-180, 180]."""
    return wrap_deg(phase_deg(delay(t, a, b, level_a, level_b, "rise", after=after), period_s))


def sign_change(codes, values):
    """Code at which values cross zero, interpolated between the two codes around the first change."""
    codes = [float(code) for code in codes]
    values = [float(value) for value in values]
    if len(codes) != len(values) or len(codes) < 2:
        raise MeasureError("need at least two codes with one value each")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("non-finite value")
    pairs = sorted(zip(codes, values))
    for (code0, value0), (code1, value1) in zip(pairs, pairs[1:]):
        if value0 == 0.0:
            return code0
        if (value0 < 0.0) != (value1 < 0.0):
            return code0 + (code1 - code0) * value0 / (value0 - value1)
    if pairs[-1][1] == 0.0:
        return pairs[-1][0]
    raise MeasureError("no sign change over the codes given")
