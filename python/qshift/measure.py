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


def longest_high(t, v, level, start, stop):
    """Longest time v spends above level between start and stop; a pulse cut by either end counts to it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    edges = sorted([(time, 1) for time in rises if start < time < stop]
                   + [(time, -1) for time in falls if start < time < stop])
    high_since = start if np.interp(start, t, v) > level else None
    longest = 0.0
    for time, direction in edges:
        if direction > 0:
            high_since = time
        elif high_since is not None:
            longest = max(longest, time - high_since)
            high_since = None
    if high_since is not None:
        longest = max(longest, stop - high_since)
    return longest


def pair_edges(t, p, n, level, edge="rise"):
    """Edges of a pseudo-differential pair: the midpoint of each edge of p and the opposite edge of n.

    Where the two sides are skewed, both sit at the same rail for a while and their difference
    crosses zero at a time set by noise, so each side is timed on its own.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    first = crossings(t, p, level, edge)
    second = crossings(t, n, level, "fall" if edge == "rise" else "rise")
    if first.size == 0 or second.size == 0:
        raise MeasureError("a side of the pair has no edge")
    if first.size > 1:
        limit = 0.25 * float(np.min(np.diff(first)))
    else:
        limit = float(t[-1] - t[0])
    edges = []
    for time in first:
        partner = second[np.argmin(np.abs(second - time))]
        if abs(partner - time) < limit:
            edges.append(0.5 * (time + partner))
    if not edges:
        raise MeasureError("no edge of one side has a partner on the other")
    return np.array(edges)


def period(t, v, level, edge="rise", after=0.0):
    """Mean period over the whole cycles after a given time."""
    times = crossings(t, v, level, edge)
    times = times[times >= after]
    if times.size < 2:
        raise MeasureError(f"fewer than two {edge} edges after {after:g} s")
    return (times[-1] - times[0]) / (times.size - 1)


def delay(t, a, b, level_a, level_b, edge="rise", edge_b=None, after=0.0, ends=None):
    """Mean delay from each edge of a to the next edge of b, or to the next of the edge times given."""
    starts = crossings(t, a, level_a, edge)
    if ends is None:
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


def settle_time(t, v, start, fraction, tail):
    """Time from start after which v stays within fraction of its final value.

    The final value is the last sample. Over the last tail seconds v must already lie within a
    quarter of that band, or the run was too short to tell.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform too short or time and value differ in length")
    if not np.all(np.isfinite(v)):
        raise MeasureError("non-finite sample")
    if not (t[0] <= start < t[-1] - tail) or tail <= 0 or not 0 < fraction < 1:
        raise MeasureError(f"start {start:g} s or tail {tail:g} s does not fit the waveform")
    final = v[-1]
    band = abs(final) * fraction
    if band == 0.0:
        raise MeasureError("final value is zero")
    error = np.abs(v - final)
    if np.any(error[t >= t[-1] - tail] > band / 4):
        raise MeasureError("still moving at the end of the run")
    outside = np.nonzero((t >= start) & (error > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    e0, e1 = error[last], error[last + 1]
    return float(t[last] + (t[last + 1] - t[last]) * (e0 - band) / (e0 - e1) - start)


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


def pair_lag_deg(t, a, p, n, period_s, level_a, level_pair, after=0.0):
    """Phase by which a pseudo-differential pair lags a, from a's rising crossings."""
    ends = pair_edges(t, p, n, level_pair, "rise")
    return wrap_deg(phase_deg(delay(t, a, None, level_a, None, "rise", after=after, ends=ends), period_s))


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
