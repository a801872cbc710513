#!/usr/bin/env python3
"""Long runs outside sign-off"""

import argparse
import os
import re
import subprocess
import sys

CONFIG = "signoff/isospan.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Bench, figures kept, title of its record
SWEEPS = {
    "divfast_margin": (["div_errors", "strobe_errors", "div_fmax_margin_pct"],
                       "Divider margin above the fastest band"),
}


def run_one(bench, corner, temp, folder):
    """Run one bench at one corner and temperature; return its printed figures."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", "temp=%g" % temp,
               "-j", "1", "--out", folder]
    print("running %s" % " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    logs = []
    for root, _, files in os.walk(folder):
        logs += [os.path.join(root, name) for name in files if name == "command.log"]
    if len(logs) != 1:
        raise RuntimeError("%s at %s, %g C left %d command logs" % (bench, corner, temp, len(logs)))
    figures = {}
    with open(logs[0]) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
    if result.returncode != 0:
        figures.setdefault("status", "failed, exit %d" % result.returncode)
    return " ".join(command), figures


def write_record(path, bench, title, names, rows):
    lines = ["# %s" % title, "",
             "This record is written by `make sweep` (`benches/sweep.py`) from the `%s` bench on the"
             " schematic netlists, one run for each line. A missing figure is shown as a dash." % bench, "",
             "| Corner | Temperature (C) | %s | Command |" % " | ".join("`%s`" % name for name in names),
             "|---|---|%s---|" % ("---|" * len(names))]
    for corner, temp, command, figures in rows:
        values = [figures.get(name, "-") for name in names]
        if "status" in figures:
            values[-1] += " (%s)" % figures["status"]
        lines.append("| %s | %g | %s | `%s` |" % (corner, temp, " | ".join(values), command))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Long runs outside sign-off")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--temps", default="-40,125")
    parser.add_argument("--records", default="doc/sweeps")
    args = parser.parse_args()
    corners = args.corners.split(",")
    temps = [float(temp) for temp in args.temps.split(",")]

    failed = 0
    for bench, (names, title) in SWEEPS.items():
        rows = []
        for corner in corners:
            for temp in temps:
                folder = os.path.join("build", "sweep", "%s_%s_%g" % (bench, corner, temp))
                command, figures = run_one(bench, corner, temp, folder)
                print("%s %s %g C: %s" % (bench, corner, temp,
                                          ", ".join("%s %s" % item for item in figures.items())), flush=True)
                failed += int("status" in figures)
                rows.append((corner, temp, command, figures))
        path = os.path.join(args.records, "%s.md" % bench)
        write_record(path, bench, title, names, rows)
        print("wrote %s" % path)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
