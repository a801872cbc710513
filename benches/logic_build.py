"""Compile loop_logic for d_cosim and give the deck lines that run it."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name
           for name in ("reset_sync.sv", "mash2.sv", "step_ctrl.sv", "loop_logic.sv")]
SOURCES.append(ROOT / "benches" / "logic_cosim_top.sv")
TOP = "logic_cosim_top"
INTERFACE = ROOT / "benches" / "logic_cosim.spice"
MODEL_NAME = "logic_rtl"

# Output event delay of d_cosim, whose default is 1 ns
OUTPUT_DELAY = "10p"

LOOP_FRACTION = 47186
LOOP_INTEGER_PART = 0


def compile_logic(folder, fraction=LOOP_FRACTION, integer_part=LOOP_INTEGER_PART,
                  ssc_enable=1):
    """Compile loop_logic under its d_cosim top into folder and return the vvp path."""
    if not 0 <= fraction < 1 << 16:
        raise ValueError(f"fraction {fraction} is not a 16-bit word")
    if integer_part not in (0, 1) or ssc_enable not in (0, 1):
        raise ValueError("integer_part and ssc_enable must be 0 or 1")
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise FileNotFoundError(source)

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "loop_logic.vvp"
    if vvp.exists():
        vvp.unlink()

    # Set k by parameter override on the top
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(vvp),
               f"-P{TOP}.FRACTION={fraction}",
               f"-P{TOP}.INTEGER_PART={integer_part}",
               f"-P{TOP}.SSC_ENABLE={ssc_enable}"]
    result = subprocess.run(command + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


def deck_lines(vvp, run_folder=None, standard_cells=True):
    """Lines that put logic_cosim and its d_cosim model into a deck.

    ngspice lowercases the vvp path in the model card, so the path must hold
    no capital letter. With run_folder (the folder that ngspice runs in) the
    path is written relative to it, which keeps capitals of the folders above
    out of the card. Leave out the standard cells where the deck includes
    them already.
    """
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise FileNotFoundError(vvp)
    card_path = os.path.relpath(vvp, Path(run_folder).resolve()) if run_folder else str(vvp)
    if card_path != card_path.lower():
        raise ValueError(f"the vvp path {card_path} holds capitals, which ngspice lowercases")
    if any(character in card_path for character in ' "\'[]'):
        raise ValueError(f"the vvp path {card_path} holds a character that the model card cannot quote")

    lines = []
    if standard_cells:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuntimeError("PDK_ROOT is not set")
        cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not cells.is_file():
            raise FileNotFoundError(cells)
        lines.append(f".include {cells}")
    lines.append(f".include {INTERFACE}")
    lines.append(f'.model {MODEL_NAME} d_cosim simulation="ivlng" sim_args=["{card_path}"] '
                 f"delay={OUTPUT_DELAY}")
    return lines


# Messages of a co-simulation that did not start
# ngspice reports these as warnings, runs on with the selects held low and
# exits with status 0, so a bench must look for them in its log.
FAILURE_MARKERS = (
    "Unable to open input file",
    "mismatched XSPICE/co-simulator",
    "Icarus shim failed",
    "time reversal",
    "Cannot open",
)


def check_log(text):
    """Raise when an ngspice log shows that loop_logic did not run."""
    found = [marker for marker in FAILURE_MARKERS if marker.lower() in text.lower()]
    if found:
        raise RuntimeError("the logic co-simulation failed: " + "; ".join(found))
