"""Flat test rings for the noise bench's extracted-netlist reader"""

import os

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
HERE = os.path.dirname(os.path.abspath(__file__))


def devices():
    """Three stages with their latches, six phase buffers, one bank and a short bias path."""
    lines = []

    # Stages: name, inputs and outputs of the true and complement halves
    stages = [("xs0", "t2", "c2", "t0", "c0"), ("xs1", "t0", "c0", "t1", "c1"), ("xs2", "t1", "c1", "c2", "t2")]
    for stage, in_a, in_b, out_a, out_b in stages:
        for side, node_in, node_out in (("a", in_a, out_a), ("b", in_b, out_b)):
            lines += ["%s_hp%s pg vdd vdd %s w=8 l=0.5 m=1" % (stage, side, PFET),
                      "%s %s %s_hp%s vdd %s w=2 l=0.15 m=1" % (node_out, node_in, stage, side, PFET),
                      "%s %s %s_hn%s vss %s w=1 l=0.15 m=1" % (node_out, node_in, stage, side, NFET),
                      "%s_hn%s ng vss vss %s w=2 l=0.5 m=1" % (stage, side, NFET)]
        lines += ["%s %s vdd vdd %s w=1 l=0.3 m=1" % (out_a, out_b, PFET),
                  "%s %s vdd vdd %s w=1 l=0.3 m=1" % (out_b, out_a, PFET)]

    # Phase buffers in phase order
    for index, node in enumerate(["t0", "c1", "t2", "c0", "t1", "c2"]):
        lines += ["xp%d_mid %s vdd vdd %s w=6 l=0.15 m=1" % (index, node, PFET),
                  "p%d xp%d_mid vss vss %s w=3 l=0.15 m=1" % (index, index, NFET)]

    # Bank and bias path
    lines += ["xkt0_s0 t0 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.1 m=1",
              "xkt0_s0 b0 vss vss %s w=1 l=0.15 m=1" % NFET,
              "sum vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=8",
              "src vss vss sky130_fd_pr__res_high_po_0p35 l=43 m=1",
              "sum nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.63 l=4 m=8",
              "ng ng vss vss %s w=1.66 l=0.5 m=32" % NFET,
              "pg pg vdd vdd %s w=8.33 l=0.5 m=16" % PFET,
              "sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 m=8"]

    # Numbered in reverse, so the numbers do not follow the stages
    return ["X%d %s" % (number, line) for number, line in enumerate(reversed(lines))]


def write(name, title, lines):
    text = ["* %s (written by noise_ring_flat.py)" % title,
            ".subckt ring vdd vss nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5"] + lines
    text += ["Cw0 t0 vss 12f", "Cw1 xs0_hpa vss 2f", "Cw2 xs0_hna t1 0.1f", "Cw3 pg vss 10f", "Cw4 xs1_hpa vss 2f",
             ".ends ring"]
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("wrote %s" % name)


def main():
    lines = devices()
    write("noise_ring_flat.spice", "small flat ring for the noise bench's netlist reader", lines)

    # Stage xs2 without its complement pull-down switch
    missing = [line for line in lines if not line.endswith("t2 c1 xs2_hnb vss %s w=1 l=0.15 m=1" % NFET)]
    assert len(missing) == len(lines) - 1
    write("noise_ring_flat_missing.spice", "flat ring with a stage device missing", missing)

    # Source net of one starving device left without a schematic name
    unnamed = [line.replace("xs1_hpa", "a_120_340#") for line in lines]
    write("noise_ring_flat_unnamed.spice", "flat ring with an unnamed net", unnamed)


if __name__ == "__main__":
    main()
