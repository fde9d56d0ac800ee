#!/usr/bin/env python3
import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np

from qshift import bench, frontend
from qshift.measure import MeasureError, crossings, read_wrdata

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -20),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 85),
}
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "dac", "gilbert", "cmfb", "averager",
         "comparator", "calsine", "calmux"]
REF_MHZ = 10.0
RATE = 40.0
EN_AT = 1e-6
# earliest start of the search for a 10 MHz tone, the README's operating sequence
START_AT = EN_AT + 70e-6
LEAD_BITS = 8


def header(corner_name, folder):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    mos, res, cap, vdd, temp = CORNERS[corner_name]
    text = "\n".join([
        f"* {corner_name}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in CELLS:
            handle.write(open(f"build/xschem/{cell}.spice").read())
        handle.write(open("build/spice/core.spice").read())
    return path, netlist, vdd


def deck(corner, bits, library, start_data, stop=None):
    vdd = corner.vdd
    bit_time = 1e-6 / RATE
    tone_period = 1e-6 / REF_MHZ
    stop = stop or start_data + len(bits) * bit_time
    # ten PWL points a bit, because each point is a breakpoint that cuts the time step
    times = start_data + np.arange(len(bits) * 10 + 1) * bit_time / 10
    phase = np.array([bench.msk_phase(bits, bit_time, 0.0, t - start_data) for t in times])
    sources = []
    for pin, wave in (("ip", np.cos(phase)), ("in", -np.cos(phase)), ("qp", np.sin(phase)), ("qn", -np.sin(phase))):
        values = 0.35 + 0.15 * wave
        points = [(0.0, 0.35 + 0.15 * wave[0])] + list(zip(times, values))
        sources.append(f"v{pin} src_{pin} 0 pwl({bench.pwl(*zip(*points))})")
        sources.append(f"r{pin} src_{pin} {pin} 1k")
    sources = "\n".join(sources)
    return corner.preamble("whole sequence: enable, lock, search, data") + f"""
.include {corner.root}/spice/mixer.spice
.include {corner.root}/spice/qshift.spice
x1 vdd 0 ip in qp qn ref bitclk en cal code0 code1 code2 code3 code4 code5 code6 clear dout qshift
cdout dout 0 10f
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven src_en 0 pwl(0 0 {EN_AT} 0 {EN_AT + 1e-9} {vdd})
ren src_en en 100
{sources}
vref src_ref 0 pulse(0 {vdd} 0 0.3n 0.3n {tone_period / 2 - 0.3e-9:.6e} {tone_period:.6e})
rref src_ref ref 100
vbitclk src_bitclk 0 pulse(0 {vdd} {0.9 * bit_time:.6e} 0.3n 0.3n {bit_time / 2 - 0.3e-9:.6e} {bit_time:.6e})
rbitclk src_bitclk bitclk 100

* search logic, co-simulated
vrst rst 0 pwl(0 {vdd} 5n {vdd} 6n 0 {EN_AT} 0 {EN_AT + 1e-9} {vdd})
vstart start 0 pwl(0 0 {START_AT} 0 {START_AT + 1e-9} {vdd})
abridge_in [ref rst start dout] [d_clk d_rst d_start d_cmp] tologic
.model tologic adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}
* d_cosim lists each vector most significant bit first
asearch [d_cmp d_start d_rst d_clk] [d_railed d_done d_clear d_cal d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] search
.model search d_cosim simulation="{library}"
abridge_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_cal d_clear d_done d_railed] [lcode0 lcode1 lcode2 lcode3 lcode4 lcode5 lcode6 lcal lclear done railed] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
* the logic's output drivers, as a standard cell's output resistance
rc0 lcode0 code0 2k
rc1 lcode1 code1 2k
rc2 lcode2 code2 2k
rc3 lcode3 code3 2k
rc4 lcode4 code4 2k
rc5 lcode5 code5 2k
rc6 lcode6 code6 2k
rcal lcal cal 2k
rclear lclear clear 2k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(dout) v(bitclk) v(ref) v(x1.ring_p) v(x1.vtune) v(cal) v(done) v(railed) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 0.2n {stop:.6e} 0 1n
wrdata system.txt v(dout) v(bitclk) v(ref) v(x1.ring_p) v(x1.vtune) v(cal) v(done) v(railed) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
rusage all
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--stop-us", type=float, help="end early, for a short check of the deck")
    parser.add_argument("--options", default=bench.INTEGRATION, help="integration settings of the run")
    parser.add_argument("--post-only", action="store_true", help="judge the waveform of the last run again")
    args = parser.parse_args()
    folder = os.path.abspath(f"build/system/{args.corner}")
    if not args.post_only:
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
    if args.post_only:
        head, netlist, vdd = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice"), CORNERS[args.corner][3]
    else:
        head, netlist, vdd = header(args.corner, folder)

    # the kit's init loads its compiled device models; it reads PDK_ROOT and PDK
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    shutil.copy(os.path.join(kit, "libs.tech/ngspice/.spiceinit"), folder)
    os.environ["PDK"] = "ihp-sg13g2"
    corner = bench.Corner({"SIGNOFF_HEADER": head, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
                           "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": args.corner},
                          options=args.options)

    bit_time = 1e-6 / RATE
    search_end = START_AT + (7 * 32 + 8 + 4) / (REF_MHZ * 1e6)
    start_data = search_end + 4 * bit_time
    bits = bench.prbs(7, LEAD_BITS + 127 + 2)
    began = time.time()
    if args.post_only:
        cpu = analysis_seconds(corner.path("system.log"))
    else:
        cpu = simulate(args, corner, folder, bits, start_data)
        if cpu is None:
            return

    # best code from the delay-against-code bench at this corner
    vtune, _ = frontend.find_vtune(corner, REF_MHZ * 1e6)
    best, _ = frontend.find_code(corner, vtune, REF_MHZ * 1e6)
    judge(args, corner, folder, bits, start_data, best, cpu, began)


def analysis_seconds(log):
    """Analysis time of a finished run, from its rusage lines."""
    with open(log) as handle:
        for line in handle:
            if line.startswith("Total analysis time"):
                return float(line.split("=")[1])
    raise MeasureError(f"{log} has no analysis time")


def simulate(args, corner, folder, bits, start_data):
    # the search logic as a shared library
    subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "qshift_sar_cosim",
                    os.path.abspath("rtl/qshift_sar_cosim.sv"), os.path.abspath("rtl/qshift_sar.sv")],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL)
    library = os.path.join(folder, "qshift_sar_cosim.so")
    os.replace(os.path.join(folder, ".so"), library)

    stop = args.stop_us * 1e-6 if args.stop_us else None
    bench.run_deck(corner, "system", deck(corner, bits, library, start_data, stop), timeout_s=12 * 3600)
    if stop:
        print(f"stopped early at {args.stop_us} us")
        return None
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def judge(args, corner, folder, bits, start_data, best, cpu, began):
    vdd = corner.vdd
    bit_time = 1e-6 / RATE
    vectors = read_wrdata(corner.path("system.txt"))
    t = vectors["time"]
    done_edges = crossings(t, vectors["v(done)"], vdd / 2, "rise")
    if done_edges.size != 1:
        raise MeasureError(f"done rose {done_edges.size} times")
    code = sum((np.interp(done_edges[0] + 10e-9, t, vectors[f"v(code{k})"]) > vdd / 2) << k for k in range(7))

    # lock: ring edges within 2 ns of reference edges from then on
    ref_edges = crossings(t, vectors["v(ref)"], vdd / 2, "rise")
    ring_edges = crossings(t, vectors["v(x1.ring_p)"], vdd / 2, "rise")
    errors_ns = []
    for edge in ref_edges[(ref_edges > EN_AT) & (ref_edges < START_AT)]:
        nearest = ring_edges[np.argmin(np.abs(ring_edges - edge))] if ring_edges.size else np.inf
        errors_ns.append((edge, abs(nearest - edge) * 1e9))
    unlocked = [edge for edge, error in errors_ns if error >= 2.0]
    # locked only if the last 20 reference edges before the search all fall within 2 ns
    locked = len(errors_ns) >= 20 and all(error < 2.0 for _, error in errors_ns[-20:])
    lock_us = ((max(unlocked) if unlocked else EN_AT) - EN_AT) * 1e6

    # data bits counted from the first full bit after done
    clock_edges = crossings(t, vectors["v(bitclk)"], vdd / 2, "rise")
    errors = compared = 0
    for index in range(len(bits)):
        begin = start_data + index * bit_time
        if begin < done_edges[0]:
            continue
        sample = begin + 0.9 * bit_time
        read = sample + 0.5 * bit_time
        if read > t[-1] or compared == 127:
            break
        compared += 1
        decided = np.interp(read, t, vectors["v(dout)"]) > vdd / 2
        errors += int(decided != bool(bits[index]))
    result = {"errors": errors, "bits": compared, "searched_code": int(code), "best_code": int(best),
              "locked": int(locked), "lock_us": float(lock_us), "cpu_s": float(cpu), "wall_s": time.time() - began}
    with open(os.path.join(folder, "result.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    for name, value in result.items():
        print(f"{name} = {value}")
    print(f"integration: {args.options}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, MeasureError, subprocess.CalledProcessError) as error:
        print(f"system: {error}", file=sys.stderr)
        sys.exit(1)
