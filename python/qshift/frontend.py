import math

from . import bench
import numpy as np

from .measure import MeasureError, crossings, lag_deg, period, read_wrdata

# one ring stage set apart at the operating point, which otherwise sits metastable and fails
def ring_start(corner, prefix=""):
    stage = f"{prefix}xcore.{corner.core_net('xring.s0')}"
    return f".ic v({stage}_p)={corner.vdd} v({stage}_n)=0"


# each line's limiter output held in the sign of its input at the operating point, because the
# stages' keepers fold their DC transfer and gmin or source stepping stalls where a stage crosses it
def line_start(corner, prefix="", i_high=None, q_high=None):
    vdd = corner.vdd
    held = []
    for line, high in (("xli", i_high), ("xlq", q_high)):
        if high is not None:
            node = f"{prefix}xcore.{corner.core_net(line + '.lim')}"
            held.append(f"v({node}_p)={vdd if high else 0} v({node}_n)={0 if high else vdd}")
    return f".ic {' '.join(held)}" if held else ""


# the PFD idle, as between the edges of a locked loop, because its latches leave the operating point undecided
def pfd_start(vdd, prefix=""):
    return f".ic v({prefix}up)=0 v({prefix}upb)={vdd} v({prefix}dn)=0 v({prefix}dnb)={vdd}"


def code_sources(code, vdd):
    return "\n".join(f"vcode{k} code{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(7))


def tone_sources(frequency, amplitude=0.15, common=0.35, idle=0.025):
    """The same tone on I and Q, each side through 1 kOhm.

    The tone starts at its negative peak, and an idle input carries a small offset, because a
    limiter balanced at the operating point leaves the lines metastable and the operating point
    fails to converge.
    """
    lines = []
    for pin, sign in (("ip", 1), ("in", -1), ("qp", 1), ("qn", -1)):
        if amplitude > 0.0:
            lines.append(f"v{pin} src_{pin} 0 sin({common} {sign * amplitude} {frequency:.6e} 0 0 -90)")
        else:
            lines.append(f"v{pin} src_{pin} 0 {common - sign * idle / 2}")
        lines.append(f"r{pin} src_{pin} {pin} 1k")
    return "\n".join(lines)


def calibration_sources(calibrate, vdd, frequency, bit_time):
    """Data mode: calibration off, comparator idle. Calibration mode: one search step."""
    if not calibrate:
        return "vcal cal 0 0\nvclear clear 0 0\nvbitclk bitclk 0 0"
    clear_end = 2.0 / frequency
    return "\n".join([
        f"vcal cal 0 {vdd}",
        f"vclear src_clear 0 pwl(0 {vdd} {clear_end:.6e} {vdd} {clear_end + 0.3e-9:.6e} 0)",
        "rclear src_clear clear 100",
        f"vbitclk src_bitclk 0 pulse(0 {vdd} {0.9 * bit_time:.6e} 0.3n 0.3n {bit_time / 2 - 0.3e-9:.6e} {bit_time:.6e})",
        "rbitclk src_bitclk bitclk 100",
    ])


def deck(corner, vtune, code, frequency, stop_s, calibrate=False):
    """The whole circuit with the loop broken at its own filter: Vtune forced, the reference held low.

    The limiters are not held at the operating point: in data mode each tone starts at its peak and
    in calibration mode each idle input carries its small offset, which decides them, and holding
    them as well made gmin and source stepping fail in data mode at ss_cold and code 96.
    """
    vdd = corner.vdd
    bit_time = 0.25 / frequency
    return corner.preamble("line delay and ring frequency at a forced tuning voltage") + f"""
.include {corner.root}/spice/mixer.spice
.include {corner.root}/spice/qshift.spice
x1 vdd 0 ip in qp qn ref bitclk en cal code0 code1 code2 code3 code4 code5 code6 clear dout qshift
cdout dout 0 10f
vdd vdd 0 {vdd}
vvtune x1.vtune 0 {vtune}
vref ref 0 0
ven en 0 {vdd}
{calibration_sources(calibrate, vdd, frequency, bit_time)}
{ring_start(corner, "x1.")}
{pfd_start(vdd, "x1.")}
{code_sources(code, vdd)}
{tone_sources(frequency, amplitude=0.0 if calibrate else 0.15)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(src_ip) v(src_in) v(src_qp) v(src_qn) v(x1.loi_p) v(x1.loi_n) v(x1.loq_p) v(x1.loq_n) v(x1.ring_p) v(x1.mix_p) v(x1.mix_n) v(dout) v(bitclk)
tran 0.2n {stop_s:.6e} 0 1n
let tone_i = v(src_ip) - v(src_in)
let tone_q = v(src_qp) - v(src_qn)
let line_i = v(x1.loi_p) - v(x1.loi_n)
let line_q = v(x1.loq_p) - v(x1.loq_n)
let mixer = v(x1.mix_p) - v(x1.mix_n)
let ring = v(x1.ring_p)
wrdata frontend.txt tone_i tone_q line_i line_q ring mixer v(dout) v(bitclk)
.endc
.end
"""


def ring_deck(corner, vtune, stop_s):
    vdd = corner.vdd
    return corner.preamble("ring frequency at a forced tuning voltage") + f"""
.subckt pumpload icp vdd vss
xm icp icp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends pumpload
xbias vbp vbn vdd 0 bias
xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd 0 core
xpumpload icp vdd 0 pumpload
vdd vdd 0 {vdd}
vvtune vtune 0 {vtune}
ven en 0 {vdd}
* lines held still, one side up, so they add no steps
rli_p li_p 0 1k
vli_n li_n 0 0.45
rlq_p lq_p 0 1k
vlq_n lq_n 0 0.45
{ring_start(corner)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ring_p)
tran 0.2n {stop_s:.6e} 0 1n
wrdata ring.txt v(ring_p)
.endc
.end
"""


def ring_mhz(corner, vtune, frequency, name="ring"):
    """Ring frequency at one tuning voltage, from the core alone."""
    settle = 0.3e-6
    stop = settle + 4.0 / frequency
    bench.run_deck(corner, name, ring_deck(corner, vtune, stop))
    vectors = read_wrdata(corner.path("ring.txt"))
    return 1e-6 / period(vectors["time"], vectors["v(ring_p)"], corner.vdd / 2, after=settle)


def measure(corner, vtune, code, frequency, name="frontend"):
    """Ring frequency and both line phases (degrees of the ring period) at one tuning voltage and code."""
    settle = 1.0 / frequency
    stop = settle + 2.2 / frequency
    bench.run_deck(corner, name, deck(corner, vtune, code, frequency, stop))
    vectors = read_wrdata(corner.path("frontend.txt"))
    t = vectors["time"]
    ring = period(t, vectors["ring"], corner.vdd / 2, after=settle)
    result = {"ring_mhz": 1e-6 / ring}
    for line in ("i", "q"):
        phase = lag_deg(t, vectors[f"tone_{line}"], vectors[f"line_{line}"], ring, after=settle)
        result[f"phase_{line}"] = phase if phase > -45.0 else phase + 360.0
    return result


def calibrate_at(corner, vtune, code, frequency, name="calibrate"):
    """Settled calibration-mode output: the mixer output averaged over whole ring periods."""
    settle = 0.3e-6
    stop = settle + 3.0 / frequency
    bench.run_deck(corner, name, deck(corner, vtune, code, frequency, stop, calibrate=True))
    vectors = read_wrdata(corner.path("frontend.txt"))
    t = vectors["time"]
    edges = crossings(t, vectors["ring"], corner.vdd / 2, "rise")
    edges = edges[edges >= settle]
    if edges.size < 2:
        raise MeasureError("fewer than two ring periods to average over")
    grid = np.linspace(edges[0], edges[-1], 4001)
    return 1e3 * float(np.mean(np.interp(grid, t, vectors["mixer"])))


def trip_deck(corner, stop_s, span_v):
    """The comparator on its own bias, fed a slow differential ramp."""
    vdd = corner.vdd
    # the ramp starts span_v / 2 below zero, well outside the comparator's offset, so the
    # first decisions are low and the last rise of dout marks the trip point
    low, high = 0.25 - span_v / 4, 0.25 + span_v / 4
    return corner.preamble("comparator trip point on a slow ramp") + f"""
xbias vbp vbn vdd 0 bias
xdecap_p vbp vdd cap_cmim w=12e-6 l=12e-6 m=1
xdecap_n vbn 0 cap_cmim w=12e-6 l=12e-6 m=1
xcomparator ramp_p ramp_n bitclk dout vbp vbn vdd 0 comparator
cdout dout 0 10f
vdd vdd 0 {vdd}
vbitclk src_bitclk 0 pulse(0 {vdd} 10n 0.3n 0.3n 12.2n 25n)
rbitclk src_bitclk bitclk 100
vramp_p src_ramp_p 0 pwl(0 {low} {stop_s:.6e} {high})
vramp_n src_ramp_n 0 pwl(0 {high} {stop_s:.6e} {low})
rramp_p src_ramp_p ramp_p 1k
rramp_n src_ramp_n ramp_n 1k
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ramp_p) v(ramp_n) v(dout) v(bitclk)
tran 0.2n {stop_s:.6e} 0 1n
wrdata trip.txt v(ramp_p) v(ramp_n) v(dout) v(bitclk)
.endc
.end
"""


def trip_mv(corner, span_v=0.02, stop_s=2.0e-6, name="trip"):
    """Comparator input at the clock edge that first decides high on a slow rising ramp."""
    bench.run_deck(corner, name, trip_deck(corner, stop_s, span_v))
    vectors = read_wrdata(corner.path("trip.txt"))
    t = vectors["time"]
    rises = crossings(t, vectors["v(dout)"], corner.vdd / 2, "rise")
    clocks = crossings(t, vectors["v(bitclk)"], corner.vdd / 2, "rise")
    if rises.size == 0:
        raise MeasureError("comparator never decided high on the ramp")
    before = clocks[clocks < rises[-1]]
    if before.size == 0:
        raise MeasureError("comparator decided high before its first clock edge")
    differential = vectors["v(ramp_p)"] - vectors["v(ramp_n)"]
    return 1e3 * float(np.interp(before[-1], t, differential))


def find_vtune(corner, frequency, guesses=(0.45, 0.6), tolerance=0.002, tries=8):
    """Tuning voltage at which the ring runs at the tone frequency, by the secant method."""
    target = frequency * 1e-6
    readings = {}

    def ring_at(vtune):
        try:
            readings[vtune] = ring_mhz(corner, vtune, frequency)
        except MeasureError:
            readings[vtune] = 0.0
        return readings[vtune]

    low, high = guesses
    f_low, f_high = ring_at(low), ring_at(high)
    for _ in range(tries):
        if f_high == f_low:
            break
        guess = high + (target - f_high) * (high - low) / (f_high - f_low)
        guess = min(max(guess, 0.3), corner.vdd - 0.15)
        low, f_low = high, f_high
        high, f_high = guess, ring_at(guess)
        if abs(f_high - target) < tolerance * target:
            return high, readings
    raise bench.BenchError(f"no tuning voltage gives {target:g} MHz: {readings}")


def line_model(code):
    """Relative line delay: current goes as 0.70 + 0.80 code/127."""
    return 1.0 / (0.70 + 0.80 * code / 127.0)


def fit_code(corner, vtune, frequency, line="q", low=32, high=96):
    """Code at which a line's phase crosses 90 degrees, fitted to its phase at two codes."""
    phases = {code: measure(corner, vtune, code, frequency) for code in (low, high)}
    slope = (phases[high][f"phase_{line}"] - phases[low][f"phase_{line}"]) / (line_model(high) - line_model(low))
    offset = phases[low][f"phase_{line}"] - slope * line_model(low)
    if offset == 90.0 or slope == 0.0:
        raise bench.BenchError(f"phase does not depend on the code: {phases}")
    guess = 127.0 * (slope / (90.0 - offset) - 0.70) / 0.80
    return int(round(min(max(guess, 0.0), 127.0))), phases


def find_code(corner, vtune, frequency, line="q"):
    """Code whose line phase is nearest 90 degrees: a fit to two codes, then the codes around it."""
    phases = {}

    def phase_at(code):
        if code not in phases:
            phases[code] = measure(corner, vtune, code, frequency)
        return phases[code][f"phase_{line}"]

    low, high = 32, 96
    slope = (phase_at(high) - phase_at(low)) / (line_model(high) - line_model(low))
    offset = phase_at(low) - slope * line_model(low)
    guess = 127.0 * ((slope / (90.0 - offset)) - 0.70) / 0.80 if 90.0 != offset else 64.0
    guess = int(round(min(max(guess, 0.0), 127.0)))
    for _ in range(8):
        for code in (guess - 1, guess, guess + 1):
            if 0 <= code <= 127:
                phase_at(code)
        best = min(phases, key=lambda c: abs(phases[c][f"phase_{line}"] - 90.0))
        if best == guess or best in (0, 127):
            return best, phases
        guess = best
    raise bench.BenchError(f"code search did not settle: {sorted(phases)}")


def highest_above(value_at, start, tries, low=0, high=127):
    """Highest code whose value is above zero, for values that fall as the code rises.

    Steps from start by the slope measured between neighbouring codes, at most eight codes a try.
    """
    code = start
    for _ in range(tries):
        if value_at(code) > 0.0:
            if code == high or value_at(code + 1) <= 0.0:
                return code
            fall = value_at(code) - value_at(code + 1)
            jump = math.ceil(value_at(code + 1) / fall) if fall > 0.0 else 1
            code = min(code + max(1, min(8, jump)), high)
        else:
            if code == low:
                return code
            if value_at(code - 1) > 0.0:
                return code - 1
            rise = value_at(code - 1) - value_at(code)
            jump = math.ceil(-value_at(code - 1) / rise) if rise > 0.0 else 1
            code = max(code - max(1, min(8, jump)), low)
    raise bench.BenchError(f"no change of sign within {tries} tries from code {start}")


def first_ring_edge(corner):
    """First rising edge of the ring in the last ring deck, which starts from the same state as the whole circuit."""
    vectors = read_wrdata(corner.path("ring.txt"))
    edges = crossings(vectors["time"], vectors["v(ring_p)"], corner.vdd / 2, "rise")
    edges = edges[edges > 1e-9]
    if edges.size == 0:
        raise MeasureError("the ring deck shows no rising edge")
    return float(edges[0])


LOOP_NODES = ("vtune", "xfilter.zero")
