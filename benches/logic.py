"""Logic bench: the cocotb cases around the loop and the Icarus reset test."""

import argparse
import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

# Cases by the delay of one kit delay cell in the lock detector (ps)
RUNS = {
    "tt": (600, ["cold_start_tt", "ssc_depth_period", "lock_rules", "start_invalid_select",
                 "start_complementary_pair", "ssc_off_no_step", "depth_clamp_period_change",
                 "gain_too_low", "gain_too_high", "no_band_in_reach",
                 "count_off_loses_lock", "restart_recalibrates"]),
    "ss": (975, ["cold_start_ss", "trim_at_supply_low", "fast_vco_no_lock"]),
    "ff": (350, ["cold_start_ff", "full_depth_ff"]),
}

RESET_CASES = ["clocks_still", "ref_running_tick_still", "reset_after_tick_stops"]

# Cases that fail and stay listed, with their reasons; they are not counted
LISTED_MISSES = {}


def case_results(path):
    """(name, passed, message) for each case in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"results file {path} can't be read: {error}") from error
    results = []
    for case in root.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = "" if failure is None else (failure.get("message") or failure.text or "failed")
        if case.find("skipped") is not None:
            message = "skipped"
        results.append((case.get("name"), failure is None and message != "skipped", message))
    return results


def count_failures(results, expected, listed=None):
    """Failed cases not on the listed misses; every expected case must have run."""
    listed = LISTED_MISSES if listed is None else listed
    names = [name for name, _, _ in results]
    missing = [name for name in expected if name not in names]
    if missing:
        raise RuntimeError(f"cases that did not run: {', '.join(missing)}")
    return sum(1 for name, passed, _ in results if not passed and name not in listed)


def count_unknowns(path, expected):
    """Unknown output bits summed over the reset cases in a report file."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no reset report {path}")
    seen = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            seen[entry["case"]] = list(entry["unknown"])
        except (ValueError, KeyError, TypeError) as error:
            raise RuntimeError(f"reset report line {number} can't be read: {line!r}") from error
    missing = [case for case in expected if case not in seen]
    if missing:
        raise RuntimeError(f"reset cases without a report: {', '.join(missing)}")
    return sum(len(seen[case]) for case in expected)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="run only these cocotb cases")
    arguments = parser.parse_args()

    import logic_runner

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    build = work / "sim_build"
    started = time.time()
    print(f"building isospan_logic in {build}", flush=True)
    runner = logic_runner.build_whole(build)

    # Cocotb cases, one simulation for each delay-cell corner
    results = []
    expected = []
    for corner, (delay_ps, cases) in RUNS.items():
        if arguments.only:
            cases = [case for case in cases if case in arguments.only]
        if not cases:
            continue
        expected += cases
        print(f"running {len(cases)} cases with {delay_ps} ps delay cells ({corner})", flush=True)
        results_file = work / f"logic_{corner}.xml"
        logic_runner.run_whole(runner, build, "cocotb_logic", results_file, testcase=cases,
                                plusargs=[f"+dlygate_ps={delay_ps}"],
                                environment={"LOGIC_DLYGATE_PS": str(delay_ps)})
        for name, passed, message in case_results(results_file):
            status = "pass" if passed else "listed miss" if name in LISTED_MISSES else "FAIL"
            print(f"  {name}: {status} {'' if passed else message.splitlines()[0][:200]}",
                  flush=True)
            results.append((name, passed, message))
    failures = count_failures(results, expected)

    # Reset test, each case in its own simulation so that every flop starts unknown
    report = work / "reset_report.jsonl"
    if report.exists():
        report.unlink()
    for case in RESET_CASES:
        print(f"reset case {case}", flush=True)
        logic_runner.run_whole(runner, build, "cocotb_logic_reset", work / f"reset_{case}.xml",
                                testcase=case, environment={"LOGIC_RESET_REPORT": str(report)})
    unknowns = count_unknowns(report, RESET_CASES)

    for name, reason in LISTED_MISSES.items():
        print(f"listed miss {name}: {reason}")
    print(f"cases run {len(results)}, in {time.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"logic bench can't run: {error}", file=sys.stderr)
        sys.exit(1)
