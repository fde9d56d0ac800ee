#!/usr/bin/env python3
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from qshift import bench, frontend
from qshift.measure import MeasureError, sign_change

TONE = 10e6
MIDDLE = 64


def main():
    corner = bench.Corner()
    trip = frontend.trip_mv(corner)
    vtune, _ = frontend.find_vtune(corner, TONE)

    # delay against code through the data path
    phases = {}

    def phases_at(code):
        if code not in phases:
            phases[code] = frontend.measure(corner, vtune, code, TONE)
        return phases[code]

    guess, fitted = frontend.fit_code(corner, vtune, TONE)
    phases.update(fitted)

    # settled calibration-mode output against the comparator's own trip point
    above = {}

    def above_at(code):
        if code not in above:
            above[code] = frontend.calibrate_at(corner, vtune, code, TONE) - trip
        return above[code]

    # the search keeps a bit while the output is above the trip point, so it ends on the
    # highest code still above it
    try:
        code = frontend.highest_above(above_at, guess, tries=10)
    except bench.BenchError as error:
        raise bench.BenchError(f"no change of the calibration decision found: {above}") from error
    searched = code
    crossing = sign_change(list(above), list(above.values())) if len(above) > 1 else float(code)

    found = {
        "residual_i_deg": phases_at(searched)["phase_i"] - 90.0,
        "residual_q_deg": phases_at(searched)["phase_q"] - 90.0,
        "untrimmed_i_deg": phases_at(MIDDLE)["phase_i"] - 90.0,
        "untrimmed_q_deg": phases_at(MIDDLE)["phase_q"] - 90.0,
        "searched_code": searched,
        "crossing_code": crossing,
        "fitted_best_code": guess,
        "trip_mv": trip,
        "vtune_v": vtune,
    }
    with open(corner.path("cal.json"), "w") as handle:
        json.dump({"phases": {str(k): v for k, v in phases.items()},
                   "above_trip_mv": {str(k): v for k, v in above.items()}, **found}, handle, indent=1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, MeasureError) as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
