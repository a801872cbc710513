"""Lint and synthesis checks of the logic RTL."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_runner import rtl_sources, whole_sources  # noqa: E402

# The kit cell's file holds a simulation model with a delay behind `ifdef SIMULATION
KIT_CELL = "sky130_fd_sc_hd__dlygate4sd3_1.sv"
TOPS = {"loop_logic": rtl_sources, "isospan_logic": whole_sources}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


@pytest.mark.parametrize("top", TOPS)
def test_verilator_lint(top):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top]
                            + [str(source) for source in TOPS[top]()],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


def test_yosys_synthesis_without_latches():
    sources = " ".join(str(source) for source in rtl_sources())
    script = (f"read_slang {sources} --top loop_logic; synth -top loop_logic; check -assert; "
              "select -assert-none t:$_DLATCH* t:$dlatch*; "
              "select -assert-min 20 t:$_DFF*; stat")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


def test_yosys_synthesis_of_whole_logic():
    sources = " ".join(str(source) for source in whole_sources())
    script = (f"read_slang {sources} --top isospan_logic; synth -flatten -top isospan_logic; "
              "check -assert; select -assert-none t:$_DLATCH* t:$dlatch*; "
              "select -assert-min 400 t:$_DFF*; "
              "select -assert-count 8 t:sky130_fd_sc_hd__dlygate4sd3_1; stat")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


def test_no_initial_blocks_or_delays():
    for source in set(rtl_sources() + whole_sources()):
        if source.name == KIT_CELL:
            continue
        code = re.sub(r"//[^\n]*", "", source.read_text())
        assert not re.search(r"\binitial\b", code), f"initial block in {source.name}"
        assert not re.search(r"#\s*[\d(]", code.replace("#(", "")), f"delay in {source.name}"

