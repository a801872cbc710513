"""Lint and synthesis checks of the step logic RTL."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_runner import rtl_sources  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def test_verilator_lint():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "loop_logic"]
                            + [str(source) for source in rtl_sources()],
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


def test_no_initial_blocks_or_delays():
    for source in rtl_sources():
        code = re.sub(r"//[^\n]*", "", source.read_text())
        assert not re.search(r"\binitial\b", code), f"initial block in {source.name}"
        assert not re.search(r"#\s*[\d(]", code.replace("#(", "")), f"delay in {source.name}"
