"""Self-checking tests of mash2, step_ctrl and loop_logic."""

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_reference import k_word  # noqa: E402
from logic_runner import BUILD, TESTS, rtl_sources, run_cocotb  # noqa: E402

CASES = TESTS / "cases"


def failure_messages(results):
    root = ElementTree.parse(results).getroot()
    return [failure.get("message", "") + (failure.text or "")
            for failure in root.iter("failure")]


def test_mash2():
    tests, failures = run_cocotb("mash2", "cocotb_mash2", expected_tests=4)
    assert failures == 0, f"{failures} of {tests} mash2 tests failed"


def test_step_ctrl():
    tests, failures = run_cocotb("step_ctrl", "cocotb_step_ctrl", expected_tests=1)
    assert failures == 0, f"{failures} of {tests} step_ctrl tests failed"


@pytest.mark.parametrize("k, ssc_enable", [(0.72, 1), (1.44, 1), (0.72, 0)])
def test_loop_logic(k, ssc_enable):
    integer_part, fraction = k_word(k)
    parameters = {"FRACTION": fraction, "INTEGER_PART": integer_part, "SSC_ENABLE": ssc_enable}
    tests, failures = run_cocotb("loop_logic", "cocotb_loop_logic", expected_tests=1,
                                 name=f"loop_logic_{fraction}_{integer_part}_{ssc_enable}",
                                 parameters=parameters,
                                 environment={"LOGIC_FRACTION": str(fraction),
                                              "LOGIC_INTEGER_PART": str(integer_part),
                                              "LOGIC_SSC_ENABLE": str(ssc_enable)})
    assert failures == 0, f"loop_logic with k = {k}, SSC {ssc_enable} failed"


RESET_TESTS = ("power_up_tick_low", "power_up_tick_high", "reset_after_stop")


@pytest.mark.parametrize("toplevel", ["loop_logic", "step_ctrl", "mash2"])
@pytest.mark.parametrize("testcase", RESET_TESTS)
def test_reset_tick_still(toplevel, testcase):
    # Run each case in its own simulation so that every flop starts unknown
    tests, failures = run_cocotb(toplevel, "cocotb_reset", expected_tests=1,
                                 name=f"reset_{toplevel}_{testcase}", testcase=testcase)
    assert failures == 0, f"{toplevel} {testcase} failed"


def test_reset_check_catches_planted_bug():
    planted = BUILD / "planted_sync_reset"
    if planted.exists():
        shutil.rmtree(planted)
    planted.mkdir(parents=True)
    for source in rtl_sources():
        shutil.copy(source, planted)
    subprocess.run(["patch", "-p1", "-d", str(planted), "-i", str(CASES / "planted_sync_reset.patch")],
                   check=True)

    tests, failures = run_cocotb("loop_logic", "cocotb_reset", expected_tests=1,
                                 name="reset_planted", sources=rtl_sources(planted),
                                 testcase="power_up_tick_low")
    assert failures == 1, "the reset test passed on a copy whose selects need a tick to reset"
    messages = failure_messages(BUILD / "reset_planted.xml")
    assert any("(unknown)" in message for message in messages), messages
