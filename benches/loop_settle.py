"""Settling deck with a fitted oscillator and dividers"""

import os
import shutil
import subprocess

import numpy as np

import logic_build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WATCH_SOURCES = [os.path.join(ROOT, "benches", name)
                 for name in ("loop_settle_watch.sv", "loop_settle_top.sv")]
WATCH_TOP = "loop_settle_top"

FAST_DIVIDE = 10
SETTLE_STEP = 50e-12
SETTLE_MAX_STEP = 200e-12
WAVES = ["v(ref)", "v(fb)", "v(vctrl)", "v(settled)"]
VCO_NODE = "q0"
PFD_IDLE_IC = ".ic v(xpfd.stateup)=0 v(xpfd.statedn)=0"

# Codes 0 to 4 pick a to e, codes 5, 6 and 7 pick a, b and c, as in the mux cell
SELECT5_TABLE = (
    "0000000010000100010000101100011000100001101001010110001111100111"
    "0001000010010100010100101101011000110001101101010111001111110111"
    "0000100010001100010010101100111000101001101011010110101111101111"
    "0001100010011100010110101101111000111001101111010111101111111111"
)


def phase_offsets(edges_by_phase, period):
    """Lag of each phase behind its ideal place i T/10 after p0, in seconds.

    Taken from the rising edges of each phase over the same stretch of a run.
    """
    if len(edges_by_phase) != FAST_DIVIDE or not period > 0:
        raise ValueError("ten phases and a positive period are needed")
    first = np.asarray(edges_by_phase[0], dtype=float)
    if len(first) < 3:
        raise ValueError("p0 has fewer than three edges")
    offsets = []
    for i, edges in enumerate(edges_by_phase):
        edges = np.asarray(edges, dtype=float)
        if len(edges) < 3:
            raise ValueError("p%d has fewer than three edges" % i)
        lags = []
        for edge in edges[1:-1]:
            before = first[first <= edge]
            if len(before):
                lags.append(((edge - before[-1]) - i * period / FAST_DIVIDE + period / 2) % period
                            - period / 2)
        offsets.append(float(np.mean(lags)))
    return offsets


def compile_watch(folder, hold_cycles=80):
    """Compile the step logic with the lock watch for d_cosim and return the vvp path."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH")
    vvp = os.path.join(os.path.abspath(folder), "loop_settle.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    command = ["iverilog", "-g2012", "-Wall", "-s", WATCH_TOP, "-o", vvp,
               "-P%s.FRACTION=%d" % (WATCH_TOP, logic_build.LOOP_FRACTION),
               "-P%s.INTEGER_PART=%d" % (WATCH_TOP, logic_build.LOOP_INTEGER_PART),
               "-P%s.HOLD_CYCLES=%d" % (WATCH_TOP, hold_cycles)]
    sources = [str(source) for source in logic_build.SOURCES] + WATCH_SOURCES
    result = subprocess.run(command + sources, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(vvp):
        raise RuntimeError("iverilog failed on the settling logic:\n%s%s" % (result.stdout, result.stderr))
    return vvp


def vco_file(data_file):
    root, _ = os.path.splitext(data_file)
    return root + "_vco.vcd"


def read_vco_edges(path, node=VCO_NODE):
    """Rising edges in seconds of one node of an ngspice eprvcd file."""
    if not os.path.isfile(path):
        raise ValueError("the settling run wrote no VCO events (%s)" % path)
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    scale = {"1 fs": 1e-15, "1 ps": 1e-12, "1 ns": 1e-9}
    unit, code, now, edges = None, None, None, []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if line.startswith("$timescale"):
            unit = scale.get(" ".join(fields[1:3]))
        elif line.startswith("$var"):
            if len(fields) >= 5 and fields[4] == node:
                code = fields[3]
        elif line.startswith("#"):
            try:
                now = int(line[1:])
            except ValueError:
                raise ValueError("VCD line %d is garbled: %r" % (number, line)) from None
        elif code is not None and line == "1" + code and now is not None:
            edges.append(now)
    if unit is None or code is None:
        raise ValueError("%s holds no timescale or no node %s" % (path, node))
    edges = np.asarray(edges, dtype=float) * unit
    if len(edges) < 3:
        raise ValueError("%s holds fewer than three rising edges of %s" % (path, node))
    if not np.all(np.diff(edges) > 0):
        raise ValueError("the edges of %s in %s do not rise" % (node, path))
    return edges


def settle_deck(header, netlist, logic_lines, fit, vctrl, ref_delay, stop, data_file):
    """Text of the settling deck.

    fit holds the band's table (vctrl, frequency), the phase offsets, the
    fb delay behind the clocking phase, the trim code and vdd. The lock
    watch in the logic's vvp stops the run once the loop has held lock for
    its count of reference cycles, and stop is the longest run.
    """
    table_v = np.asarray(fit["vctrl"], dtype=float)
    table_f = np.asarray(fit["frequency"], dtype=float)
    if len(table_v) < 2 or table_v.shape != table_f.shape or np.any(np.diff(table_v) <= 0):
        raise ValueError("the oscillator table needs rising vctrl points, one frequency each")
    if not (np.all(np.isfinite(table_f)) and np.all(np.diff(table_f) > 0)):
        raise ValueError("the oscillator table must rise with vctrl")
    offsets = np.asarray(fit["offsets"], dtype=float)
    if len(offsets) != FAST_DIVIDE:
        raise ValueError("ten phase offsets are needed")
    base = 20e-12 + max(0.0, -offsets.min())
    code = int(fit["trim_code"])
    trim_levels = ["tie_hi" if (code >> k) & 1 else "tie_lo" for k in range(5)]
    vdd = float(fit["vdd"])
    fb_delay = float(fit["fb_delay"])
    if not 1e-12 <= fb_delay < 3e-9:
        raise ValueError("fb delay %.3f ns is implausible" % (fb_delay * 1e9))

    lines = [
        "* isospan settling run, fitted oscillator and dividers",
        ".include %s" % header,
        ".include %s" % netlist,
    ]
    lines += logic_lines
    lines += [
        ".option method=trap reltol=3e-3 klu",
        "",
        "* Supplies",
        "vtop vdd_top 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "xtie 0 0 vdd_bench vdd_bench tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "",
        "* Reset and reference through kit buffers",
        "vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})",
        "xrstbuf rst_src 0 0 vdd_bench vdd_bench rstb sky130_fd_sc_hd__buf_2",
        "vref ref_src 0 pulse(0 {vdd} %g 100p 100p 19.9n 40n)" % ref_delay,
        "xrefbuf ref_src 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_4",
        "",
        "* Bias, detector, pump and filter on transistors",
        "xbias vdd_top 0 tie_lo tie_lo nbias pbias vref vcal bias",
        "xpfd vdd_top 0 ref fb up upb dn dnb pfd",
        "xcp vdd_top 0 vref up upb dn dnb %s tie_lo vcal vctrl cp" % " ".join(trim_levels),
        "xlpf vctrl 0 lpf",
        "cwvctrl vctrl 0 20f $ route across pump, filter and ring",
        "cwnbias nbias 0 10f $ route to the ring",
        "cwvref vref 0 10f $ route to the pump",
        "cwvcal vcal 0 10f $ route to the pump",
        "cwup up 0 3f $ detector to pump",
        "cwupb upb 0 3f $ detector to pump",
        "cwdn dn 0 3f $ detector to pump",
        "cwdnb dnb 0 3f $ detector to pump",
        "cwref ref 0 3f $ reference input",
        "cwfb fb 0 3f $ divider to detector",
        "",
        "* Oscillator at ten times the band's measured frequency",
        "aosc vctrl fast_d vco",
        ".model vco d_osc cntl_array=[%s] freq_array=[%s]"
        % (" ".join("%.6f" % v for v in table_v), " ".join("%.6e" % (FAST_DIVIDE * f) for f in table_f)),
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p",
        "",
        "* Ten phases from a five-stage Johnson counter",
        "* Each stage lags the one before by one fast cycle, a tenth of the VCO",
        "* period, and the complements give p5 to p9.",
        "aring0 d9 fast_d null null d0 d5 johnson",
        "aring1 d0 fast_d null null d1 d6 johnson",
        "aring2 d1 fast_d null null d2 d7 johnson",
        "aring3 d2 fast_d null null d3 d8 johnson",
        "aring4 d3 fast_d null null d4 d9 johnson",
        ".model johnson d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p",
        "",
        "* Measured phase spacing",
    ]
    for i, offset in enumerate(offsets):
        lines.append("aspace%d d%d q%d space%d" % (i, i, i, i))
        lines.append(".model space%d d_buffer rise_delay=%.4gp fall_delay=%.4gp"
                     % (i, (base + offset) * 1e12, (base + offset) * 1e12))
    lines += [
        "",
        "* Sense reset",
        "asense [rstb] [rstb_d] sense",
        ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "arst rstb_d rst_d gate_inv",
        ".model gate_inv d_inverter rise_delay=1p fall_delay=1p",
        "",
        "* Even and odd 5:1 muxes",
        "amux_even [se0_d se1_d se2_d q0 q2 q4 q6 q8] even_d select5",
        "amux_odd [so0_d so1_d so2_d q1 q3 q5 q7 q9] odd_mux_d select5",
        '.model select5 d_lut rise_delay=1p fall_delay=1p table_values="%s"' % SELECT5_TABLE,
        "",
        "* Capture odd_req at strobe, then retime while both mux outputs are low",
        "acapture [strobe_d odd_d parity_d] capture_d hold_mux",
        '.model hold_mux d_lut rise_delay=1p fall_delay=1p table_values="00011011"',
        "aparity capture_d clk_div_d null rst_d parity_d null flop",
        "anor [even_d odd_mux_d] window_d gate_nor",
        ".model gate_nor d_nor rise_delay=1p fall_delay=1p",
        "aretime parity_d window_d null rst_d use_odd_d null flop",
        ".model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p",
        "aout [use_odd_d even_d odd_mux_d] clk_div_d out_mux",
        '.model out_mux d_lut rise_delay=1p fall_delay=1p table_values="00100111"',
        "",
        "* Divide by 30",
        "* Initial counts put the first fb rise on the 15th clk_div edge, with tick",
        "* rising on edges 5, 15, 25 and strobe four edges after each tick.",
        "atick clk_div_d tick_d div_tick",
        ".model div_tick d_fdiv div_factor=10 high_cycles=5 i_count=6 rise_delay=1p fall_delay=1p",
        "afb clk_div_d fb_count_d div_fb",
        ".model div_fb d_fdiv div_factor=30 high_cycles=15 i_count=16 rise_delay=1p fall_delay=1p",
        "astrobe clk_div_d strobe_d div_strobe",
        ".model div_strobe d_fdiv div_factor=10 high_cycles=1 i_count=2 rise_delay=1p fall_delay=1p",
        "",
        "* Delay fb as the mux, divider and buffer do on transistors",
        "afbdelay fb_count_d fb_d fb_delay",
        ".model fb_delay d_buffer rise_delay=%.4gp fall_delay=%.4gp" % (fb_delay * 1e12, fb_delay * 1e12),
        "",
        "* Step logic from the RTL and the lock watch",
        "asenseref [ref] [ref_d] sense",
        "avcodiv q0 vco_div_d div_vco",
        ".model div_vco d_fdiv div_factor=30 high_cycles=15 i_count=0 rise_delay=1p fall_delay=1p",
        "alogic [tick_d rstb_d ref_d fb_d vco_div_d] [se2_d se1_d se0_d so2_d so1_d so0_d odd_d settled_d]"
        " logic_rtl",
        "",
        "* fb and the watch into the analog domain",
        "* p0 stays digital and the bench reads its events after the run. A bridge",
        "* on it posted a breakpoint at each event, which could meet another event",
        "* of the same fast edge within rounding and stall the step control.",
        "adrive [fb_d settled_d] [fb_src settled] drive",
        ".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
        "xfbbuf fb_src 0 0 vdd_bench vdd_bench fb sky130_fd_sc_hd__buf_4",
        "",
        "* Preset filter and an idle PFD",
        ".ic v(vctrl)=%.6f v(xlpf.mid)=%.6f v(xlpf.top)=%.6f" % (vctrl, vctrl, vctrl),
        PFD_IDLE_IC,
        "",
        ".save %s" % " ".join(WAVES),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "* Print time with 16 digits, since the simulator's own points can lie",
        "* closer than the usual 10 digits resolve.",
        "set numdgt=16",
        "stop when v(settled) > %.4f" % (vdd / 2),
        "tran %g %g 0 %g" % (SETTLE_STEP, stop, SETTLE_MAX_STEP),
        "rusage time",
        "* Write the simulator's own time points, since linearize would run",
        "* on to the full stop time after the watch has ended the run.",
        "wrdata %s %s" % (data_file, " ".join(WAVES)),
        "eprvcd %s > %s" % (VCO_NODE, vco_file(data_file)),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
