#!/usr/bin/env python3
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift import bench, frontend
from qshift.measure import MeasureError, crossings, longest_high, read_wrdata

LEAD_BITS = 16
SAMPLE_AT = 0.9
# bits start a quarter bit before zero, so that neither tone sits at zero at the operating point
SHIFT = 0.25
# each PWL point is a breakpoint that cuts the time step; ten a bit keep the tone within 0.3% of
# its amplitude and save about 14% of the run against forty
STEPS_PER_BIT = 10


def stimulus(bits, bit_time, phase0_deg, amplitude=0.15, common=0.35):
    """PWL sources of the four tone pins, and the sign of I and Q at the start."""
    times = np.arange(len(bits) * STEPS_PER_BIT + 1) * bit_time / STEPS_PER_BIT
    phase = np.array([bench.msk_phase(bits, bit_time, phase0_deg, t + SHIFT * bit_time) for t in times])
    waves = {
        "ip": common + amplitude * np.cos(phase),
        "in": common - amplitude * np.cos(phase),
        "qp": common + amplitude * np.sin(phase),
        "qn": common - amplitude * np.sin(phase),
    }
    lines = []
    for pin, values in waves.items():
        lines.append(f"v{pin} src_{pin} 0 pwl({bench.pwl(times, values)})")
        lines.append(f"r{pin} src_{pin} {pin} 1k")
    return "\n".join(lines), waves["ip"][0] > waves["in"][0], waves["qp"][0] > waves["qn"][0]


def deck(corner, bits, bit_time, phase0_deg, vtune, code, loop_nodes, ref_delay):
    vdd = corner.vdd
    tone_period = 4 * bit_time
    stop = (len(bits) - SHIFT) * bit_time
    initial = " ".join(f"v(x1.{node})={vtune:.4f}" for node in loop_nodes)
    tones, i_high, q_high = stimulus(bits, bit_time, phase0_deg)
    return corner.preamble(f"prbs at {1e-6 / bit_time:g} Mb/s, carrier phase {phase0_deg:g}") + f"""
.include {corner.root}/spice/mixer.spice
.include {corner.root}/spice/qshift.spice
x1 vdd 0 ip in qp qn ref bitclk en cal code0 code1 code2 code3 code4 code5 code6 clear dout qshift
cdout dout 0 10f
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vclear clear 0 0
{frontend.code_sources(code, vdd)}
{tones}
vref src_ref 0 pulse(0 {vdd} {ref_delay:.6e} 0.3n 0.3n {tone_period / 2 - 0.3e-9:.6e} {tone_period:.6e})
rref src_ref ref 100
vbitclk src_bitclk 0 pulse(0 {vdd} {(SAMPLE_AT - SHIFT) * bit_time:.6e} 0.3n 0.3n {bit_time / 2 - 0.3e-9:.6e} {bit_time:.6e})
rbitclk src_bitclk bitclk 100
.ic {initial}
{frontend.ring_start(corner, "x1.")}
{frontend.pfd_start(vdd, "x1.")}
{frontend.line_start(corner, "x1.", i_high, q_high)}
.control
set num_threads=1
* the transient fallback, which drops the .ic values, is off, so a failed operating point stops the run
optran 1 1 1 0 10u 0
set wr_vecnames
set wr_singlescale
save v(dout) v(bitclk) v(x1.cmp_p) v(x1.cmp_n) v(x1.vtune) v(x1.up) v(x1.dn) i(vdd)
tran 0.1n {stop:.6e} 0 0.5n
let margin = v(x1.cmp_p) - v(x1.cmp_n)
let supply = -i(vdd)
wrdata prbs.txt v(dout) v(bitclk) margin v(x1.vtune) v(x1.up) v(x1.dn) supply
.endc
.end
"""


def judge(corner, bits, bit_time, count):
    vectors = read_wrdata(corner.path("prbs.txt"))
    t = vectors["time"]
    vdd = corner.vdd
    edges = crossings(t, vectors["v(bitclk)"], vdd / 2, "rise")
    errors = 0
    compared = 0
    margins = []
    first = LEAD_BITS
    for index in range(first, first + count):
        sample = (index - SHIFT + SAMPLE_AT) * bit_time
        near = edges[np.abs(edges - sample) < 0.2 * bit_time]
        if near.size != 1:
            raise MeasureError(f"no bit clock edge near bit {index}")
        read = near[0] + 0.5 * bit_time
        if read > t[-1]:
            raise MeasureError(f"run ends before bit {index} is read")
        dout = np.interp(read, t, vectors["v(dout)"])
        if 0.2 * vdd < dout < 0.8 * vdd:
            decided = None
        else:
            decided = dout > vdd / 2
        compared += 1
        if decided is None or decided != bool(bits[index]):
            errors += 1
        sign = 1.0 if bits[index] else -1.0
        margins.append(sign * np.interp(near[0], t, vectors["margin"]))
    window = t >= (first - SHIFT) * bit_time
    power = vdd * np.mean(np.interp(np.linspace(t[window][0], t[-1], 20001), t, vectors["supply"]))

    # loop state over the counted bits
    start = (first - SHIFT) * bit_time
    pulse = max(longest_high(t, vectors[name], vdd / 2, start, t[-1]) for name in ("v(x1.up)", "v(x1.dn)"))
    vtune = vectors["v(x1.vtune)"][window]
    return {
        "errors": errors,
        "bits": compared,
        "power_uw": power * 1e6,
        "margin_mv": min(margins) * 1e3,
        "pfd_pulse_ns": pulse * 1e9,
        "vtune_swing_mv": (vtune.max() - vtune.min()) * 1e3,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rate", type=float, choices=(10.0, 40.0), required=True)
    parser.add_argument("--phase", type=float, default=float(os.environ.get("SIGNOFF_PHASE", "0")))
    args = parser.parse_args()
    corner = bench.Corner()

    bit_time = 1e-6 / args.rate
    tone = args.rate * 1e6 / 4
    order, count = (7, 127) if args.rate == 40.0 else (6, 63)
    # one bit more than is compared, so the last one is read inside the run
    bits = bench.prbs(order, LEAD_BITS + count + 1)

    # locked tuning voltage and line code of this corner, until the model searches
    vtune, readings = frontend.find_vtune(corner, tone)
    # the reference's first edge on the ring's, so the loop starts locked in phase
    ring_edge = frontend.first_ring_edge(corner)
    code, phases = frontend.fit_code(corner, vtune, tone)
    with open(corner.path("setup.json"), "w") as handle:
        json.dump({"vtune": vtune, "ring": readings, "code": code, "ring_edge_s": ring_edge,
                   "phases": {str(k): v for k, v in phases.items()}}, handle, indent=1)

    bench.run_deck(corner, "prbs", deck(corner, bits, bit_time, args.phase, vtune, code,
                                        frontend.LOOP_NODES, max(ring_edge - 0.15e-9, 0.0)))
    result = judge(corner, bits, bit_time, count)
    result.update({"vtune_v": vtune, "code": code})
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, MeasureError) as error:
        print(f"prbs: {error}", file=sys.stderr)
        sys.exit(1)
