"""loop_logic in ngspice through d_cosim, clocked by a 75 MHz tick."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import logic_build  # noqa: E402
from logic_reference import LoopLogic, Mash2, k_word  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN = ROOT / "build" / "logic_cosim"
VDD = 1.8
K = 1.44
OUTPUTS = ("se0", "se1", "se2", "so0", "so1", "so2", "odd_req")

# Every select must settle this long after the tick edge, well inside the
# VCO cycle that the idle mux has before the parity change.
SETTLE_NS = 1.0


def crossings(time, voltage, rising):
    """Times where voltage crosses half supply, by linear interpolation."""
    above = voltage > VDD / 2
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (VDD / 2 - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@pytest.fixture(scope="module", params=["logic_cosim_tick", "logic_cosim_high"])
def waves(request):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    case = CASES / (request.param + ".spice")
    run = RUN / request.param
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)

    # Build the logic with k = 1.44, away from its default
    integer_part, fraction = k_word(K)
    vvp = logic_build.compile_logic(run, fraction=fraction, integer_part=integer_part)
    (run / "models.spice").write_text(
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    (run / "logic.spice").write_text("\n".join(logic_build.deck_lines(vvp, run_folder=run)) + "\n")
    shutil.copy(case, run)

    print("running ngspice on", case.name)
    result = subprocess.run(["ngspice", "-b", case.name], cwd=run, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    logic_build.check_log(log)
    data = np.loadtxt(run / (request.param + ".txt"))
    names = ("tick", "rstb") + OUTPUTS
    assert data.shape[1] == 2 * len(names), f"wrdata gave {data.shape[1]} columns"
    waves = {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
    waves["time"] = data[:, 0]
    waves["k_log"] = np.loadtxt(run / "logic_k.txt", ndmin=2)
    return waves, fraction, integer_part


def tick_edges_after_reset(waves):
    time = waves["time"]
    release = crossings(time, waves["rstb"], rising=True)
    if waves["rstb"][0] > VDD / 2:
        assert len(release) == 0, "rstb started high and still rose"
        release = [0.0]
    assert len(release) == 1, f"rstb rose {len(release)} times"
    edges = crossings(time, waves["tick"], rising=True)
    return release[0], edges[edges > release[0]]


def state_at(waves, when):
    index = np.searchsorted(waves["time"], when)
    bits = {name: int(waves[name][index] > VDD / 2) for name in OUTPUTS}
    se = bits["se0"] + 2 * bits["se1"] + 4 * bits["se2"]
    so = bits["so0"] + 2 * bits["so1"] + 4 * bits["so2"]
    return se, so, bits["odd_req"]


def test_selects_follow_logic(waves):
    waves, fraction, integer_part = waves
    release, edges = tick_edges_after_reset(waves)
    print(f"rstb released at {release * 1e9:.2f} ns, {len(edges)} tick edges after it")

    # Check the reset state up to the synchroniser's release
    for edge in edges[:2]:
        assert state_at(waves, edge + SETTLE_NS * 1e-9) == (0, 0, 0), \
            f"selects left reset before the synchroniser released, {edge * 1e9:.2f} ns"

    reference = LoopLogic(fraction, integer_part)
    steps = 0
    previous = (0, 0, 0)
    for index, edge in enumerate(edges[2:-1]):
        expected = reference.edge()
        observed = state_at(waves, edge + SETTLE_NS * 1e-9)
        assert observed == expected, \
            f"tick edge {index} at {edge * 1e9:.2f} ns: se so odd_req {observed}, logic {expected}"
        steps += observed[2] != previous[2]
        previous = observed
    print(f"{len(edges) - 3} tick edges matched the logic, {steps} steps")
    assert steps >= 10, f"only {steps} steps in the run"


def test_select_timing_and_levels(waves):
    waves, _, _ = waves
    time = waves["time"]
    _, edges = tick_edges_after_reset(waves)
    worst = 0.0
    for name in OUTPUTS:
        changes = np.sort(np.concatenate([crossings(time, waves[name], rising=True),
                                          crossings(time, waves[name], rising=False)]))
        for change in changes:
            earlier = edges[edges < change]
            assert len(earlier), f"{name} changed at {change * 1e9:.2f} ns before any tick edge"
            delay = change - earlier[-1]
            assert delay <= SETTLE_NS * 1e-9, \
                f"{name} changed {delay * 1e9:.3f} ns after tick at {change * 1e9:.2f} ns"
            worst = max(worst, delay)
    print(f"latest select change {worst * 1e12:.0f} ps after the tick edge")

    # Check the rails away from the edges
    quiet = np.ones_like(time, dtype=bool)
    for edge in edges:
        quiet &= ~((time > edge - 0.2e-9) & (time < edge + SETTLE_NS * 1e-9))
    quiet &= time > 2e-9
    for name in OUTPUTS:
        voltage = waves[name][quiet]
        high = voltage[voltage > VDD / 2]
        low = voltage[voltage <= VDD / 2]
        assert (high > 0.95 * VDD).all() and (low < 0.05 * VDD).all(), \
            f"{name} sits between the rails outside its switching time"


def test_k_log_follows_modulator(waves):
    waves, fraction, integer_part = waves
    _, edges = tick_edges_after_reset(waves)
    log = waves["k_log"]
    assert log.shape[1] == 2, "logic_k.txt must hold a time and a k on each line"
    assert len(log) >= 8, f"only {len(log)} k values logged"

    # Compare with the modulator rules, k held one divider cycle
    mash = Mash2()
    expected = [0] + [mash.advance(fraction, integer_part) for _ in range(len(log) - 1)]
    assert list(log[:, 1].astype(int)) == expected, f"k log {log[:, 1]} against {expected}"

    # Check that each entry sits on a tick edge
    gaps = [np.min(np.abs(edges - t * 1e-9)) for t in log[:, 0]]
    assert max(gaps) < 0.5e-9, f"a k entry lies {max(gaps) * 1e9:.2f} ns from every tick edge"
    print(f"{len(log)} k values logged, mean {log[:, 1].mean():.3f}")
