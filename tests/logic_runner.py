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


# Whole logic, with the simulation model of the kit's delay cell
WHOLE_SOURCES = ["sync2.sv", "reset_sync.sv", "sky130_fd_sc_hd__dlygate4sd3_1.sv",
                 "delay_chain.sv", "freq_counter.sv", "band_search.sv", "gain_trim.sv",
                 "lock_detect.sv", "sequencer.sv", "regs.sv", "profile.sv", "mash2.sv",
                 "step_ctrl.sv", "isospan_logic.sv"]
WHOLE_TOP = "isospan_logic"


def whole_sources(directory=RTL):
    return [Path(directory) / name for name in WHOLE_SOURCES]


def build_whole(build_dir, sources=None):
    """Compile isospan_logic for Icarus into build_dir."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    build_dir = Path(build_dir)
    if build_dir.exists():
        shutil.rmtree(build_dir)
    runner = get_runner("icarus")
    runner.build(sources=sources or whole_sources(), hdl_toplevel=WHOLE_TOP,
                 defines={"SIMULATION": 1}, build_dir=build_dir, always=True,
                 timescale=("1ns", "1ps"), build_args=["-Wall"])
    return runner


def run_whole(runner, build_dir, test_module, results, testcase=None, plusargs=(),
               environment=None):
    """Run cocotb cases on a built isospan_logic and return (tests, failures, names failed)."""
    results = Path(results)
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module=test_module, hdl_toplevel=WHOLE_TOP, build_dir=build_dir,
                    test_dir=TESTS, testcase=testcase, seed=1, results_xml=str(results),
                    plusargs=list(plusargs), extra_env=environment or {})
    except SystemExit:
        pass
    if not results.is_file():
        raise RuntimeError(f"{test_module} left no results file")
    return get_results(results)
