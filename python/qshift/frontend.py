import math

from . import bench
from .measure import MeasureError, lag_deg, period, read_wrdata

# every block of the top level except the loop, with the tuning voltage forced
FRONTEND = """\
xbias vbp vbn vdd 0 bias
xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n ring_p ring_n dac_i dac_q vn_dac icp knee vdd 0 core
xdac code0 code1 code2 code3 code4 code5 code6 vn_dac dac_i dac_q vdd 0 dac
xsine ring_p ring_n cal csp csn vdd 0 calsine
xmux ip in qp qn csp csn cal ma_p ma_n mb_p mb_n li_p li_n lq_p lq_n vdd 0 calmux
xmixer ma_p ma_n mb_p mb_n loq_p loq_n loi_p loi_n mix_p mix_n cal vbp vbn vdd 0 mixer
xaverager mix_p mix_n cmp_p cmp_n cal clear vdd 0 averager
xcomparator cmp_p cmp_n bitclk dout vbp vbn vdd 0 comparator
xpumpload icp vdd 0 pumpload
"""


def code_sources(code, vdd):
    return "\n".join(f"vcode{k} code{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(7))


def tone_sources(frequency, amplitude=0.15, common=0.35):
    """The same tone on I and Q, each side through 1 kOhm."""
    lines = []
    for pin, sign in (("ip", 1), ("in", -1), ("qp", 1), ("qn", -1)):
        lines.append(f"v{pin} src_{pin} 0 sin({common} {sign * amplitude} {frequency:.6e})")
        lines.append(f"r{pin} src_{pin} {pin} 1k")
    return "\n".join(lines)


def deck(corner, vtune, code, frequency, stop_s):
    vdd = corner.vdd
    return corner.preamble("line delay and ring frequency at a forced tuning voltage") + f"""
.include {corner.root}/spice/qshift.spice
.subckt pumpload icp vdd vss
* the pump's reference diode, so the core sinks into a real load
xm icp icp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends pumpload
{FRONTEND}
vdd vdd 0 {vdd}
vvtune vtune 0 {vtune}
ven en 0 {vdd}
vcal cal 0 0
vclear clear 0 0
vbitclk bitclk 0 0
{code_sources(code, vdd)}
{tone_sources(frequency)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(src_ip) v(src_in) v(src_qp) v(src_qn) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(ring_p)
tran 0.2n {stop_s:.6e} 0 1n
let tone_i = v(src_ip) - v(src_in)
let tone_q = v(src_qp) - v(src_qn)
let line_i = v(loi_p) - v(loi_n)
let line_q = v(loq_p) - v(loq_n)
wrdata frontend.txt tone_i tone_q line_i line_q v(ring_p)
.endc
.end
"""


def measure(corner, vtune, code, frequency, name="frontend"):
    """Ring frequency and both line phases (degrees of the ring period) at one tuning voltage and code."""
    settle = 1.0e-6
    stop = settle + 5.0 / frequency
    bench.run_deck(corner, name, deck(corner, vtune, code, frequency, stop))
    vectors = read_wrdata(corner.path("frontend.txt"))
    t = vectors["time"]
    ring = period(t, vectors["v(ring_p)"], corner.vdd / 2, after=settle)
    result = {"ring_mhz": 1e-6 / ring}
    for line in ("i", "q"):
        phase = lag_deg(t, vectors[f"tone_{line}"], vectors[f"line_{line}"], ring, after=settle)
        result[f"phase_{line}"] = phase if phase > -45.0 else phase + 360.0
    return result


def find_vtune(corner, frequency, low=0.3, high=None, tolerance=0.002, tries=12):
    """Tuning voltage at which the ring runs at the tone frequency, by bisection."""
    high = corner.vdd - 0.2 if high is None else high
    target = frequency * 1e-6
    readings = {}
    for _ in range(tries):
        middle = 0.5 * (low + high)
        try:
            ring = measure(corner, middle, 64, frequency)["ring_mhz"]
        except MeasureError:
            ring = 0.0
        readings[middle] = ring
        if abs(ring - target) < tolerance * target:
            return middle, readings
        if ring < target:
            low = middle
        else:
            high = middle
    raise bench.BenchError(f"no tuning voltage gives {target:g} MHz: {readings}")


def find_code(corner, vtune, frequency):
    """Code whose line Q phase is nearest 90 degrees, by binary search and a look at the neighbour."""
    phases = {}

    def phase_at(code):
        if code not in phases:
            phases[code] = measure(corner, vtune, code, frequency)
        return phases[code]["phase_q"]

    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        if phase_at(trial) > 90.0:
            code = trial
    candidates = [c for c in (code, code + 1) if 0 <= c <= 127]
    best = min(candidates, key=lambda c: abs(phase_at(c) - 90.0))
    return best, phases
LOOP_NODES = ("vtune",)
