"""Build and run the cocotb tests of the step logic on Icarus."""

import shutil
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests"
BUILD = ROOT / "build" / "logic_tests"

LOGIC_SOURCES = ["reset_sync.sv", "mash2.sv", "step_ctrl.sv", "loop_logic.sv"]


def rtl_sources(directory=RTL):
    return [Path(directory) / name for name in LOGIC_SOURCES]


def run_cocotb(toplevel, test_module, expected_tests, name=None, sources=None,
               parameters=None, testcase=None, environment=None):
    """Run one cocotb module and return (tests, failures) from its results file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    build_dir = BUILD / (name or f"{toplevel}_{test_module}")
    if build_dir.exists():
        shutil.rmtree(build_dir)
    runner = get_runner("icarus")
    runner.build(
        sources=sources or rtl_sources(),
        hdl_toplevel=toplevel,
        parameters=parameters or {},
        build_dir=build_dir,
        always=True,
        timescale=("1ns", "1ps"),
        build_args=["-Wall"],
    )
    results = BUILD / f"{build_dir.name}.xml"
    try:
        runner.test(
            test_module=test_module,
            hdl_toplevel=toplevel,
            build_dir=build_dir,
            test_dir=TESTS,
            testcase=testcase,
            seed=1,
            results_xml=str(results),
            extra_env=environment or {},
        )
    except SystemExit:
        pass
    tests, failures = get_results(results)
    if tests != expected_tests:
        raise RuntimeError(f"{test_module} ran {tests} tests, expected {expected_tests}")
    return tests, failures
