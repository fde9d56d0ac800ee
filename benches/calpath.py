#!/usr/bin/env python3
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift import bench, frontend
from qshift.measure import MeasureError, crossings, read_wrdata

TONE = 10e6
STEP_CYCLES = 32
CLEAR_CYCLES = 2
BIT_TIME = 25e-9
# codes either side of the crossing that the search must tell apart
SPREAD = 2


def step_deck(corner, vtune, code, ref_delay):
    """qshift in calibration mode for one search step at a fixed code, from the locked loop."""
    vdd = corner.vdd
    period = 1.0 / TONE
    clear_end = CLEAR_CYCLES * period
    stop = STEP_CYCLES * period
    initial = " ".join(f"v(x1.{node})={vtune:.4f}" for node in frontend.LOOP_NODES)
    return corner.preamble(f"one calibration step at code {code}") + f"""
.include {corner.root}/spice/mixer.spice
.include {corner.root}/spice/qshift.spice
x1 vdd 0 ip in qp qn ref bitclk en cal code0 code1 code2 code3 code4 code5 code6 clear dout qshift
cdout dout 0 10f
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 {vdd}
vclear src_clear 0 pwl(0 {vdd} {clear_end:.6e} {vdd} {clear_end + 0.3e-9:.6e} 0)
rclear src_clear clear 100
{frontend.code_sources(code, vdd)}
{frontend.tone_sources(TONE, amplitude=0.0)}
vref src_ref 0 pulse(0 {vdd} {ref_delay:.6e} 0.3n 0.3n {period / 2 - 0.3e-9:.6e} {period:.6e})
rref src_ref ref 100
vbitclk src_bitclk 0 pulse(0 {vdd} {0.9 * BIT_TIME:.6e} 0.3n 0.3n {BIT_TIME / 2 - 0.3e-9:.6e} {BIT_TIME:.6e})
rbitclk src_bitclk bitclk 100
.ic {initial}
{frontend.ring_start(corner, "x1.")}
{frontend.pfd_start(vdd, "x1.")}
{frontend.line_start(corner, "x1.", i_high=False)}
.control
set num_threads=1
* a failed operating point stops the run rather than fall back to a transient one without the .ic values
optran 1 1 1 0 10u 0
set wr_vecnames
set wr_singlescale
save v(dout) v(bitclk) v(x1.ring_p) v(x1.mix_p) v(x1.mix_n)
tran 0.2n {stop:.6e} 0 1n
let mixer = v(x1.mix_p) - v(x1.mix_n)
wrdata step.txt v(dout) v(bitclk) v(x1.ring_p) mixer
.endc
.end
"""


def step(corner, vtune, code, ref_delay):
    """Mixer product averaged over the step's last whole ring periods, and the last decision."""
    vdd = corner.vdd
    bench.run_deck(corner, f"step_{code}", step_deck(corner, vtune, code, ref_delay))
    os.replace(corner.path("step.txt"), corner.path(f"step_{code}.txt"))
    vectors = read_wrdata(corner.path(f"step_{code}.txt"))
    t = vectors["time"]
    end = STEP_CYCLES / TONE

    # product over the last quarter of the step
    edges = crossings(t, vectors["v(x1.ring_p)"], vdd / 2, "rise")
    edges = edges[edges >= 0.75 * end]
    if edges.size < 2:
        raise MeasureError(f"code {code}: fewer than two ring periods at the end of the step")
    grid = np.linspace(edges[0], edges[-1], 4001)
    product = 1e3 * float(np.mean(np.interp(grid, t, vectors["mixer"])))

    # the decision the logic reads: the last clock edge with a settled output before the end
    clocks = crossings(t, vectors["v(bitclk)"], vdd / 2, "rise")
    clocks = clocks[clocks + 0.5 * BIT_TIME <= t[-1]]
    if clocks.size == 0:
        raise MeasureError(f"code {code}: no comparator clock inside the step")
    dout = float(np.interp(clocks[-1] + 0.5 * BIT_TIME, t, vectors["v(dout)"]))
    if 0.2 * vdd < dout < 0.8 * vdd:
        raise MeasureError(f"code {code}: dout {dout:.3f} V is between the rails at the end of the step")
    return product, int(dout > vdd / 2)


def main():
    corner = bench.Corner()
    vtune, _ = frontend.find_vtune(corner, TONE)
    ring_edge = frontend.first_ring_edge(corner)

    # stand-in for the model's code: where the settled calibration output crosses zero
    guess, _ = frontend.fit_code(corner, vtune, TONE)
    outputs = {}

    def output_at(code):
        if code not in outputs:
            outputs[code] = frontend.calibrate_at(corner, vtune, code, TONE)
        return outputs[code]

    try:
        code = frontend.highest_above(output_at, guess, tries=12)
    except bench.BenchError as error:
        raise bench.BenchError(f"calibration output does not change sign near code {guess}: {outputs}") from error

    low, high = max(code - SPREAD, 0), min(code + SPREAD, 127)
    product_low, dout_low = step(corner, vtune, low, max(ring_edge - 0.15e-9, 0.0))
    product_high, dout_high = step(corner, vtune, high, max(ring_edge - 0.15e-9, 0.0))

    # the search keeps a bit while line Q is late: high output and decision below the crossing
    found = {
        "code": code,
        "product_low_mv": product_low,
        "product_high_mv": product_high,
        "order": int(product_low > 0.0 > product_high),
        "dout_low": dout_low,
        "dout_high": dout_high,
        "decisions": int(dout_low == 1 and dout_high == 0),
    }
    with open(corner.path("calpath.json"), "w") as handle:
        json.dump({"vtune": vtune, "outputs_mv": {str(k): v for k, v in outputs.items()}, **found},
                  handle, indent=1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, MeasureError) as error:
        print(f"calpath: {error}", file=sys.stderr)
        sys.exit(1)
