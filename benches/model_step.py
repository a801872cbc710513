"""Model phase step against a recorded run"""

import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import compare  # noqa: E402
from model.params import LoopParams  # noqa: E402

STEP = 5e-9
CYCLES = 40


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="fitted parameters (JSON)")
    parser.add_argument("record", nargs="?", default="",
                        help="recorded transistor run (JSON with ref_times, phase_errors, vctrl, vc1, k, band, trim_code)")
    return parser.parse_args()


def main():
    args = arguments()
    params = LoopParams.from_json(args.params)
    print("model step: parameters of %s from %s" % (params.corner, args.params), flush=True)
    fitted = compare.loop_figures(params)
    print("model step: crossover %.3f MHz, zero %.1f kHz, bandwidth %.3f MHz, peaking %.2f dB" % (
        fitted["crossover_hz"] / 1e6, fitted["zero_hz"] / 1e3, fitted["bandwidth_hz"] / 1e6,
        fitted["peaking_db"]), flush=True)

    # Compare with the transistors where a run exists
    if args.record:
        with open(args.record) as handle:
            record = json.load(handle)
        result = compare.compare(record, params)
        print("model step: %d transistor cycles from %s" % (len(record["phase_errors"]), args.record))
        for n, (got, want) in enumerate(zip(result["model_errors"], record["phase_errors"])):
            print("  cycle %2d  transistors %8.1f ps  model %8.1f ps" % (n, want * 1e12, got * 1e12))
        print("model_error_pct = %.2f" % result["error_pct"])
        return 0

    # Otherwise show the model's own response
    print("model step: no transistor run was made for this comparison, so the model's own "
          "response to a %.0f ns reference step follows" % (STEP * 1e9), flush=True)
    record = compare.step_record(params, STEP, CYCLES)
    for n, error in enumerate(record["phase_errors"]):
        print("  cycle %2d  %8.1f ps" % (n, error * 1e12))
    low = compare.compare(compare.step_record(params, STEP, CYCLES, icp_scale=0.7), params)
    print("model step: the same loop with 30 %% less gain departs by %.1f %% of the step" % low["error_pct"])
    outside = np.flatnonzero(np.abs(record["phase_errors"]) > 0.05 * STEP)
    if len(outside) and outside[-1] == CYCLES - 1:
        print("model step: the error is not yet within 5 %% of the step after %d cycles" % CYCLES)
    else:
        print("model step: error within 5 %% of the step from cycle %d" % (outside[-1] + 1 if len(outside) else 0))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print("model step failed: %s" % error, flush=True)
        sys.exit(1)
