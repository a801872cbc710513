"""Jitter estimate from simulated sensitivities and device noise"""

import argparse
import os
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import measure  # noqa: E402
import pump  # noqa: E402
import ringsim  # noqa: E402
from model import noise as phase_noise  # noqa: E402

# Ring structure, read from these cells of the netlist
RING_CELL = "ring"
STAGE_CELL = "ring_stage"
BUFFER_CELL = "phase_buffer"
STAGE_ONLY_CELLS = ("ring_stage", "ring_bank", "phase_buffer")
STARVE_PORTS = ("pstarve", "nstarve")
STAGE_OUTPUTS = ("outa", "outb")
SUPPLY_NETS = ("vdd", "vss", "0")
RING_INSTANCE = "xring"
BIAS_INSTANCE = "xbias"
REGULATOR_INSTANCE = "xreg"

# Loop as planned, used where the caller gives no measured filter
FILTER = {"r_ohm": 11e3, "c1_f": 240e-12, "c2_f": 8e-12}
DIVIDE = 30
F_REF = 25e6

# Spectra
NOISE_SWEEP = "dec 10 1k 100meg"
BUFFER_SWEEP = "dec 10 1k 10g"
MOS_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")

# Kicks
KICKS = 30
KICK_SPACING = 2            # periods from one kick to the next
KICK_CHARGE = 1e-15         # C, about 1 % of a stage node's swing charge
KICK_WIDTH = 10e-12
KICK_SETTLE = 4e-9
GOLDEN = (np.sqrt(5) - 1) / 2
STEPS_PER_PERIOD = 200
FREQUENCY_STEPS_PER_PERIOD = 50

# Bias points over the cycle
BIAS_POINTS = 32

# Frequency steps
STEP_V = 5e-3
PROBE_CURRENT = 10e-9
FREQUENCY_SETTLE = 4e-9
FREQUENCY_SPAN = 12e-9

# Ring supply steps, each way from the operating point. Step 100 times a period, since at 50 the
# frequency of one run moves by up to 0.3 MHz with the step size, against 0.05 MHz at 100, and a
# 20 mV step moves it by only 2.5 to 3.5 MHz.
SUPPLY_STEP = 20e-3
SUPPLY_STEPS_PER_PERIOD = 100
SUPPLY_SOURCE = "vsup"

# Regulator deck, and the ring's capacitors from its supply port to ground that load it
REGULATOR_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "noise_reg.sp")
DECOUPLING_CELL = "ring_supply_decoupling"
LOAD_PASSES = 2
LOAD_TOLERANCE = 0.01

# Converge the path's operating points and noise tighter than the ring benches, since a 5 mV
# step on a bias filter of megohms must not drown in the operating point's own tolerance.
PATH_OPTIONS = ".option method=trap reltol=1e-4 vntol=1e-8 abstol=1e-14"


class NoiseError(RuntimeError):
    pass


# Netlist reading

def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            cells[current][1].append(words)
    return cells


def instance_ports(words):
    """(instance name, cell name, nets) of an x line."""
    plain = [w for w in words if "=" not in w]
    return plain[0], plain[-1], plain[1:-1]


def ring_structure(netlist_path):
    """Stage instances, starving nets, phase nodes and bias path nets of the ring cell.

    The schematic's ring instantiates its stage, bank and buffer cells. An
    extracted ring is one flat cell, read by flat_structure.
    """
    with open(netlist_path) as handle:
        cells = subcircuits(handle.read())
    if RING_CELL not in cells:
        raise NoiseError("netlist %s has no subcircuit %s" % (netlist_path, RING_CELL))
    ring_lines = cells[RING_CELL][1]
    if not any(instance_ports(words)[1] in cells for words in ring_lines if words[0].lower().startswith("x")):
        return flat_structure(*cells[RING_CELL])
    for name in (STAGE_CELL, BUFFER_CELL):
        if name not in cells:
            raise NoiseError("netlist %s has no subcircuit %s" % (netlist_path, name))
    ring_ports = cells[RING_CELL][0]
    stage_ports = cells[STAGE_CELL][0]

    # Stage instances and the nets on their starving gates
    stages, starve_nets, path_nets = [], set(), set()
    phase_of, stage_only = {}, set()
    for words in ring_lines:
        if not words[0].lower().startswith("x"):
            continue
        instance, cell, nets = instance_ports(words)
        if cell in STAGE_ONLY_CELLS:
            stage_only.add(instance)
        if cell == STAGE_CELL:
            binding = dict(zip(stage_ports, nets))
            stages.append((instance, binding))
            starve_nets.update(binding[port] for port in STARVE_PORTS)
        elif cell == BUFFER_CELL:
            binding = dict(zip(cells[BUFFER_CELL][0], nets))
            phase_of[binding["in"]] = binding["out"]
        elif cell not in STAGE_ONLY_CELLS:
            # Devices outside the stages, banks and buffers form the bias and V-to-I path
            path_nets.update(nets)
    if not stages or not starve_nets:
        raise NoiseError("ring cell holds no %s instance" % STAGE_CELL)

    # Bias path nets: internal nets and bias ports, not the supplies, controls or band bits
    controls = {"vctrl"} | {p for p in ring_ports if re.fullmatch(r"[br]\d+", p)} | set(phase_of.values())
    path = sorted((path_nets | starve_nets) - set(SUPPLY_NETS) - controls)
    phases = {}
    for node, out in phase_of.items():
        match = re.fullmatch(r"p(\d+)", out)
        if match:
            phases[node] = int(match.group(1))
    return {"stages": stages, "stage_ports": stage_ports, "starve": sorted(starve_nets), "path": path,
            "phase_index": phases, "ring_ports": ring_ports, "stage_only_instances": stage_only,
            "form": "hierarchical", "stage_cell": STAGE_CELL, "stage_lines": None, "path_devices": None}


# Flat (extracted) ring

FLAT_STAGE_CELL = "noise_stage"
FLAT_STAGE_PORTS = ["vdd", "vss", "pstarve", "nstarve", "ina", "inb", "outa", "outb"]
OWN_NET = re.compile(r"[a-z][a-z0-9]*")
INSTANCE_NET = re.compile(r"(x[a-z0-9]+)_([a-z][a-z0-9]*)")


class Element:
    """One element of a flat cell: its ends (drain and source of a MOSFET) and gate."""

    def __init__(self, words):
        plain = [w.lower() for w in words if "=" not in w]
        self.words = words
        self.name = plain[0]
        self.model = plain[-1] if self.name.startswith("x") else None
        nets = plain[1:-1]
        if self.model and "fet" in self.model:
            if len(nets) != 4:
                raise NoiseError("MOSFET %s has %d nets, not 4" % (self.name, len(nets)))
            self.ends, self.gate = (nets[0], nets[2]), nets[1]
        else:
            if len(nets) < 2:
                raise NoiseError("element %s has fewer than two nets" % self.name)
            self.ends, self.gate = tuple(nets[:2]), None
        self.nets = [n for n in self.ends + (self.gate,) if n is not None]
        params = {w.split("=")[0].lower(): w.split("=", 1)[1] for w in words if "=" in w}
        self.size = (self.model, params.get("w"), params.get("l"), params.get("m", "1"))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def flat_structure(ring_ports, lines):
    """The structure of ring_structure, found from the net names of a flat ring.

    A net inside a schematic instance is named INSTANCE_NET. A device belongs to
    the instance whose nets it touches: a stage (no gate on its own nets, two
    outputs), a bank (gates on band bits, one node) or a buffer (a gate on its
    own net, one phase output). A device on no instance net belongs to the
    stage whose output its drain or source lies on, or else to the bias path.
    """
    ring_ports = [p.lower() for p in ring_ports]
    supplies = set(SUPPLY_NETS)
    devices, wires = [], []
    for words in lines:
        head = words[0].lower()
        if head.startswith("x"):
            devices.append(Element(words))
        elif head.startswith("c"):
            wires.append(Element(words))
        else:
            raise NoiseError("flat ring holds %s, which is neither a kit device nor a capacitor" % words[0])
    if not devices:
        raise NoiseError("flat ring holds no device")

    # Every net carries a schematic name
    def instance_of(net):
        match = INSTANCE_NET.fullmatch(net)
        return match.group(1) if match else None

    # Note that LVS merges resistors in series, so the net between them keeps no schematic name.
    resistors = [device for device in devices if device.model and "res_" in device.model]
    between_resistors = set().union(*(d.nets for d in resistors)) - set().union(
        *(d.nets for d in devices if d not in resistors))
    for device in devices + wires:
        for net in device.nets:
            if net not in ring_ports and not OWN_NET.fullmatch(net) and not INSTANCE_NET.fullmatch(net) \
                    and net not in between_resistors:
                raise NoiseError("%s lies on %s, which has no schematic name" % (device.name, net))

    # Devices of each instance
    members = {}
    for device in devices:
        owners = {instance_of(net) for net in device.nets} - {None}
        if len(owners) > 1:
            raise NoiseError("%s lies on nets of %s" % (device.name, " and ".join(sorted(owners))))
        if owners:
            members.setdefault(owners.pop(), []).append(device)

    # Kind of each instance
    stages, banks, buffers = {}, {}, {}
    for instance, group in members.items():
        gates = {d.gate for d in group if d.gate}
        outside = {n for d in group for n in d.ends if instance_of(n) != instance} - supplies
        own_gates = {g for g in gates if instance_of(g) == instance}
        if own_gates and len(outside) == 1 and outside <= set(ring_ports):
            inputs = gates - own_gates
            if len(inputs) != 1:
                raise NoiseError("buffer %s has inputs %s" % (instance, sorted(inputs)))
            buffers[instance] = (inputs.pop(), outside.pop())
        elif gates and gates <= set(ring_ports) and len(outside) == 1:
            banks[instance] = outside.pop()
        elif not own_gates and len(outside) == 2 and not outside & set(ring_ports) \
                and not gates & set(ring_ports):
            stages[instance] = sorted(outside)
        else:
            raise NoiseError("instance %s is neither a stage, a bank nor a buffer" % instance)
    if not stages:
        raise NoiseError("flat ring holds no stage")

    # Latches on the stage outputs, and the bias path
    owner_of_node = {}
    for instance, outputs in stages.items():
        for node in outputs:
            if node in owner_of_node:
                raise NoiseError("%s is an output of %s and %s" % (node, owner_of_node[node], instance))
            owner_of_node[node] = instance
    path_devices = []
    for device in devices:
        if any(instance_of(net) for net in device.nets):
            continue
        owners = {owner_of_node[n] for n in device.ends if n in owner_of_node}
        if len(owners) > 1:
            raise NoiseError("%s joins the outputs of %s" % (device.name, " and ".join(sorted(owners))))
        if owners:
            members[owners.pop()].append(device)
        else:
            path_devices.append(device)

    # Phase order from the buffers
    phases = {}
    for instance, (node, out) in buffers.items():
        match = re.fullmatch(r"p(\d+)", out)
        if node not in owner_of_node or not match:
            raise NoiseError("buffer %s joins %s to %s, not a stage output to a phase" % (instance, node, out))
        phases[node] = int(match.group(1))
    if sorted(phases.values()) != list(range(len(owner_of_node))):
        raise NoiseError("phase buffers give phases %s for %d stage outputs"
                         % (sorted(phases.values()), len(owner_of_node)))
    for instance, node in banks.items():
        if node not in owner_of_node:
            raise NoiseError("bank %s sits on %s, which no stage drives" % (instance, node))

    # Starving gates, pmos and nmos
    starve = {}
    for instance in stages:
        for device in members[instance]:
            if device.gate and device.gate not in owner_of_node:
                kind = "pstarve" if "pfet" in device.model else "nstarve"
                starve.setdefault(kind, set()).add(device.gate)
    if sorted(starve) != sorted(STARVE_PORTS) or any(len(nets) != 1 for nets in starve.values()):
        raise NoiseError("stages have starving gates %s, not one pmos and one nmos net"
                         % {kind: sorted(nets) for kind, nets in starve.items()})
    starve = {kind: nets.pop() for kind, nets in starve.items()}

    # Equal stages, banks and buffers, so a missing device shows
    for kind in (stages, banks, buffers):
        sizes = {instance: sorted(d.size for d in members[instance]) for instance in kind}
        first = min(kind, key=natural) if kind else None
        for instance in kind:
            if sizes[instance] != sizes[first]:
                raise NoiseError("%s holds %d devices unlike those of %s (%d)"
                                 % (instance, len(sizes[instance]), first, len(sizes[first])))

    # Port binding of each stage, outputs in phase order and each input from its switches
    bound = []
    for instance in sorted(stages, key=lambda name: min(phases[n] for n in stages[name])):
        outputs = sorted(stages[instance], key=lambda node: phases[node])
        binding = {"vdd": "vdd", "vss": "vss", **starve}
        for port, node in zip(("outa", "outb"), outputs):
            inputs = {d.gate for d in members[instance] if d.gate and node in d.ends
                      and any(instance_of(n) == instance for n in d.ends)}
            if len(inputs) != 1 or not inputs <= set(owner_of_node):
                raise NoiseError("%s drives %s from inputs %s" % (instance, node, sorted(inputs)))
            binding[port], binding["in" + port[-1]] = node, inputs.pop()
        bound.append((instance, binding))

    # Bias path nets: as for the schematic, without supplies, controls or band bits
    controls = {"vctrl"} | {p for p in ring_ports if re.fullmatch(r"[br]\d+", p)}
    controls |= {out for _, out in buffers.values()}
    path_nets = {n for d in path_devices for n in d.nets} | set(starve.values())
    path = sorted(path_nets - supplies - controls)

    # Stage of the fixture, carved out with its own nets
    instance, binding = bound[0]
    carved = carve_stage(instance, binding, members[instance], wires)
    return {"stages": bound, "stage_ports": FLAT_STAGE_PORTS, "starve": sorted(starve.values()), "path": path,
            "phase_index": phases, "ring_ports": ring_ports, "stage_only_instances": set(members),
            "form": "flat", "stage_cell": FLAT_STAGE_CELL, "stage_lines": carved,
            "path_devices": {d.name for d in path_devices}}


def carve_stage(instance, binding, devices, wires):
    """Lines of a subcircuit FLAT_STAGE_CELL holding one stage's devices and the capacitors on its nets."""
    local = {net: port for port, net in binding.items()}
    prefix = instance + "_"

    def rename(net, ground):
        if net in local:
            return local[net]
        if net in SUPPLY_NETS:
            return "vss"
        if net.startswith(prefix):
            return net[len(prefix):]
        if ground:
            return "vss"
        raise NoiseError("stage device on %s, outside %s and its ports" % (net, instance))

    lines = [".subckt %s %s" % (FLAT_STAGE_CELL, " ".join(FLAT_STAGE_PORTS))]
    for device in devices:
        plain = [w for w in device.words if "=" not in w]
        nets = [rename(n.lower(), ground=False) for n in plain[1:-1]]
        lines.append(" ".join([plain[0]] + nets + [plain[-1]] + [w for w in device.words if "=" in w]))

    # Capacitors from the stage's nets to foreign nets go to ground, which the fixture holds still
    for wire in wires:
        if any(n.startswith(prefix) or (n in local and local[n].startswith("out")) for n in wire.ends):
            ends = [rename(n, ground=True) for n in wire.ends]
            if ends[0] != ends[1]:
                lines.append(" ".join([wire.words[0]] + ends + wire.words[3:]))
    return lines + [".ends %s" % FLAT_STAGE_CELL]


def bind_bench(structure, lines):
    """Add the top-level nets of the ring instance in a bench to the structure."""
    for line in lines:
        words = line.split()
        if words and words[0] == RING_INSTANCE:
            nets = words[1:-1]
            if len(nets) != len(structure["ring_ports"]):
                raise NoiseError("%s has %d nets for %d ring ports" % (RING_INSTANCE, len(nets),
                                                                        len(structure["ring_ports"])))
            structure["ring_nets"] = nets
            return structure
    raise NoiseError("bench lines hold no %s instance" % RING_INSTANCE)


# Simulation helpers

def run(env, name, lines):
    deck = os.path.join(env["dir"], name + ".sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    ringsim.run_ngspice(deck, os.path.join(env["dir"], name + ".log"))


def deck_head(title, env, std_cells=False, options=None, extra=None):
    lines = ["* " + title, ".include %s" % env["header"], ".include %s" % env["netlist"]]
    if std_cells:
        lines.append(".include %s" % env["std_cells"])
    if extra:
        lines.append(".include %s" % extra)
    return lines + [".temp %g" % env["temp"], ".param vdd=%g" % env["vdd"], options or ringsim.OPTIONS, ""]


def read_raw(path):
    """{vector name: real array} from an ascii rawfile of one real plot."""
    if not os.path.isfile(path):
        raise NoiseError("no rawfile at %s" % path)
    with open(path) as handle:
        text = handle.read()
    try:
        variables = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
        head, values = text.split("Values:", 1)
        names = [line.split()[1] for line in head.split("\nVariables:", 1)[1].strip().splitlines()]
        numbers = np.array([float(x.split(",")[0]) for x in values.split()], dtype=float)
    except (AttributeError, IndexError, ValueError) as error:
        raise NoiseError("%s: unparsed rawfile (%s)" % (path, error)) from None
    if len(names) != variables or len(numbers) != points * (variables + 1):
        raise NoiseError("%s: %d names and %d numbers for %d variables and %d points"
                         % (path, len(names), len(numbers), variables, points))
    table = numbers.reshape(points, variables + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise NoiseError("%s holds a non-finite value" % path)
    return {name: table[:, k] for k, name in enumerate(names)}


def device_spectra(vectors):
    """({instance: total power density}, {instance: flicker power density}) from a noise1 plot.

    ngspice names a MOSFET's output noise onoise.m.PATH.MODEL[.PART] and a
    resistor's onoise_r.PATH.ELEMENT[_1overf|_thermal]. The instance is PATH.
    """
    total, flicker = {}, {}
    for name, density in vectors.items():
        if name.startswith("onoise.m."):
            parts = name[len("onoise.m."):].split(".")
            part = parts[-1] if parts[-1] in MOS_PARTS else None
            path = parts[:-2] if part else parts[:-1]
        elif name.startswith("onoise_r."):
            leaf = name[len("onoise_r."):]
            part = None
            for suffix in ("_1overf", "_thermal"):
                if leaf.endswith(suffix):
                    part, leaf = suffix[1:], leaf[:-len(suffix)]
            path = leaf.split(".")[:-1]
        else:
            continue
        instance = ".".join(path)
        if part is None:
            total[instance] = total.get(instance, 0) + density ** 2
        elif part == "1overf":
            flicker[instance] = flicker.get(instance, 0) + density ** 2
    if not total:
        raise NoiseError("noise plot lists no device contributions")
    return total, flicker


def edge_times(t, waves, vdd):
    """Rising and falling mid-rail crossings of each wave, in one sorted array."""
    edges = [measure.crossings(t, v, vdd / 2, "both") for v in waves]
    return np.sort(np.concatenate(edges))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def top_net(net, structure):
    """Name of a ring net in a deck that instantiates the ring as xring through ringsim.bench_lines."""
    ports = structure["ring_ports"]
    if net in ports:
        return structure["ring_nets"][ports.index(net)]
    return "%s.%s" % (RING_INSTANCE, net)


def run_frequency(t, waves, vdd, settle):
    """Mean frequency over the ten phases after settle."""
    late = t >= settle
    values = [measure.mean_frequency(t[late], v[late], vdd / 2) for v in waves]
    return float(np.mean(values))


# Operating point

def operating_point(env):
    """Band by the search rule, the 750 MHz point, the trim code, Icp there and the PFD reset width."""
    from model import trim

    vdd = env["vdd"]
    ring_dir = os.path.join(env["dir"], "ring")
    band, _ = ringsim.pick_band(env["header"], env["netlist"], ring_dir, env["temp"], vdd)
    curve = ringsim.curves(env["header"], env["netlist"], ring_dir, env["temp"], vdd,
                           [band], pump.RING_GRID)[band]
    kvco, lock_v = pump.ring_gain(pump.RING_GRID, curve)
    taps = [np.interp(v * vdd / 1.8, pump.RING_GRID, curve) for v in (0.70, 1.00)]
    code, cal_fail = trim.trim_code_from_frequencies(*taps)
    if cal_fail:
        raise NoiseError("the trim sets cal_fail at this corner, so the loop has no operating point")
    print("operating point: band %d, %.4f V for 750 MHz, %.1f MHz/V, trim code %d"
          % (band, lock_v, kvco / 1e6, code), flush=True)

    # Pump current at the code and the reset pulse that sets its duty in lock
    pump.run_deck(env, "currents", pump.current_deck(env, code))
    vctrl, up, down = pump.pump_currents(os.path.join(env["dir"], "icp_up.txt"),
                                         os.path.join(env["dir"], "icp_down.txt"))
    icp = float((np.interp(lock_v, vctrl, up) + np.interp(lock_v, vctrl, down)) / 2)
    pump.run_deck(env, "reset", pump.reset_deck(env, code, lock_v))
    t, (up_v, _, down_v, _) = measure.read_wrdata(os.path.join(env["dir"], "reset.txt"), 4)
    reset = pump.reset_width(t, up_v, down_v, vdd / 2, count=pump.RESET_PERIODS - 1)
    print("operating point: Icp %.2f uA, reset pulse %.0f ps" % (icp * 1e6, reset * 1e12), flush=True)
    return {"band": band, "vctrl": lock_v, "kvco": kvco, "code": code, "icp": icp, "reset_s": reset}


# Ring stages

def kick_schedule(period):
    """Kick times, kicked nodes by phase index, over one transient."""
    times, targets = [], []
    for k in range(KICKS):
        index = k % 10
        # Delay each node's kick by its phase lag, so the kicks spread over the node's own cycle
        phase = ((k * GOLDEN) % 1.0 + index / 10.0) % 1.0
        times.append(KICK_SETTLE + (KICK_SPACING * k + 1 + phase) * period)
        targets.append(index)
    return np.array(times), targets


def kick_deck(env, op, structure, period, probes):
    vdd = env["vdd"]
    step = period / STEPS_PER_PERIOD
    times, targets = kick_schedule(period)
    node_of_index = {index: node for node, index in structure["phase_index"].items()}
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    stop = KICK_SETTLE + (KICK_SPACING * KICKS + 2) * period

    lines = deck_head("ring kicks", env) + ringsim.bench_lines(vdd, op["band"], op["vctrl"])
    lines.append("vkscale kscale 0 dc 1")
    for index in range(10):
        points = ["0 0"]
        for t_kick in times[[n for n, m in enumerate(targets) if m == index]]:
            points += ["%.6e 0" % (t_kick - KICK_WIDTH / 2), "%.6e %.6e" % (t_kick, peak),
                       "%.6e 0" % (t_kick + KICK_WIDTH / 2)]
        lines.append("vkw%d kw%d 0 pwl(%s)" % (index, index, " ".join(points)))
        lines.append("bk%d 0 %s i = v(kscale) * v(kw%d)" % (index, top_net(node_of_index[index], structure), index))

    phases = " ".join("v(%s)" % p for p in ringsim.PHASES)
    extra = " ".join("v(%s)" % top_net(net, structure) for net in probes)
    lines += [ringsim.start_ic(RING_INSTANCE, vdd), "", ".control", "set num_threads=1", "set wr_singlescale",
              "tran %g %g 0 %g" % (step, stop, step),
              "wrdata %s %s" % (os.path.join(env["dir"], "kicked.txt"), phases),
              "alter vkscale dc = 0",
              "tran %g %g 0 %g" % (step, stop, step),
              "wrdata %s %s %s" % (os.path.join(env["dir"], "quiet.txt"), phases, extra),
              "quit", ".endc", ".end"]
    return lines, times, targets


def impulse_sensitivity(t, kicked, quiet, times, targets, period, vdd):
    """Own phase of each kick and its timing shift per charge (s/C), from one kicked and one quiet run.

    A positive value is a later edge. Phases are of the kicked node, counted
    from the rising edge of its own phase output.
    """
    edges_kicked = edge_times(t, kicked, vdd)
    edges_quiet = edge_times(t, quiet, vdd)
    if len(edges_kicked) != len(edges_quiet):
        raise NoiseError("kicked run has %d edges and the quiet run %d" % (len(edges_kicked), len(edges_quiet)))
    shift = edges_kicked - edges_quiet
    if np.max(np.abs(shift)) > period / 4:
        raise NoiseError("kicks moved an edge by %.3g s, too far for a small-signal kick" % np.max(np.abs(shift)))

    # Mean shift over the edges of the last period before each kick, and after the last
    def shift_before(t_mark):
        window = (edges_quiet > t_mark - period) & (edges_quiet < t_mark - 0.02 * period)
        if np.count_nonzero(window) < 10:
            raise NoiseError("too few edges before %.4g s to measure a shift" % t_mark)
        return float(np.mean(shift[window]))

    marks = list(times) + [times[-1] + KICK_SPACING * period]
    before = np.array([shift_before(mark) for mark in marks])
    step = np.diff(before)

    # Phase of each kick from the quiet p0
    rises = measure.crossings(t, quiet[0], vdd / 2, "rise")
    phases = []
    for t_kick, index in zip(times, targets):
        k = np.searchsorted(rises, t_kick) - 1
        if k < 0 or k + 1 >= len(rises):
            raise NoiseError("kick at %.4g s lies outside the p0 edges" % t_kick)
        x = (t_kick - rises[k]) / (rises[k + 1] - rises[k])
        phases.append((x - index / 10.0) % 1.0)
    return np.array(phases), step / KICK_CHARGE


def periodic(x_samples, y_samples, x):
    order = np.argsort(x_samples)
    return np.interp(np.asarray(x) % 1.0, np.asarray(x_samples)[order], np.asarray(y_samples)[order], period=1.0)


def bias_samples(t, quiet_probes, probes, quiet_p0, vdd):
    """Stage port voltages at BIAS_POINTS phases of the last whole p0 period of the quiet run."""
    rises = measure.crossings(t, quiet_p0, vdd / 2, "rise")
    if len(rises) < 3:
        raise NoiseError("quiet run has fewer than three p0 periods")
    start, stop = rises[-2], rises[-1]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = start + phases * (stop - start)
    values = {net: np.interp(at, t, wave) for net, wave in zip(probes, quiet_probes)}
    return phases, values


def fixture_deck(env, stage_ports, binding, phases, values, outputs, cell=STAGE_CELL, include=None):
    """One stage held at each bias point, its output currents read through noiseless probes."""
    vdd = env["vdd"]
    lines = deck_head("stage noise at the cycle's bias points", env, extra=include)
    nets = []
    for port in stage_ports:
        net = binding[port]
        if net in ("vdd",):
            nets.append("fvdd")
        elif net in ("vss", "0"):
            nets.append("0")
        else:
            nets.append("f_" + port)
    lines.append("vfvdd fvdd 0 dc %g" % vdd)
    for port, net in zip(stage_ports, nets):
        if net in ("fvdd", "0"):
            continue
        level = values[binding[port]][0]
        if port in outputs:
            lines += ["vh_%s h_%s 0 dc %g" % (port, port, level),
                      "vs_%s h_%s %s 0" % (port, port, net),
                      "hp_%s probe_%s 0 vs_%s 1" % (port, port, port)]
        else:
            lines.append("vh_%s %s 0 dc %g" % (port, net, level))
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1meg noisy=0",
              "xfix %s %s" % (" ".join(nets), cell), "", ".control", "set num_threads=1", "set filetype=ascii"]
    for j in range(len(phases)):
        for port, net in zip(stage_ports, nets):
            if net not in ("fvdd", "0"):
                lines.append("alter vh_%s dc = %.6g" % (port, values[binding[port]][j]))
        for port in outputs:
            lines += ["noise v(probe_%s) vnin %s 1" % (port, NOISE_SWEEP), "setplot noise1",
                      "write %s" % os.path.join(env["dir"], "fixture_%d_%s.raw" % (j, port)), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return lines


def isf_rates(h, totals, flickers):
    """Timing-rate densities (1/Hz) of one node from its ISF h (s/C) at the bias points.

    Flicker is slow against the cycle, so it enters through the mean of h
    weighted by its amplitude at each point. White noise enters through the
    mean square.
    """
    h = np.asarray(h, dtype=float)
    totals = np.asarray(totals, dtype=float)
    flickers = np.minimum(np.asarray(flickers, dtype=float), totals)
    if totals.shape[0] != len(h) or flickers.shape != totals.shape:
        raise NoiseError("%d ISF values for %d bias points" % (len(h), totals.shape[0]))
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(totals)) and np.all(totals >= 0)):
        raise NoiseError("ISF or device spectra hold a non-finite or negative value")
    coherent = np.mean(h[:, None] * np.sqrt(flickers), axis=0) ** 2
    white = np.mean(h[:, None] ** 2 * (totals - flickers), axis=0)
    return coherent, white


def gated(total, flicker, duty):
    """Density of a noise current switched on for a share duty of each reference cycle.

    The white part keeps duty times its density and the flicker part, slow
    against the cycle, duty squared.
    """
    if not 0 < duty < 1:
        raise NoiseError("pump duty %r must lie between 0 and 1" % duty)
    total = np.asarray(total, dtype=float)
    flicker = np.minimum(np.asarray(flicker, dtype=float), total)
    return duty * (total - flicker) + duty ** 2 * flicker


def stage_noise(env, op, structure, period):
    """Frequency noise of the ring from its stage devices, by the impulse sensitivity function."""
    vdd = env["vdd"]
    instance, binding = structure["stages"][0]
    stage_ports = structure["stage_ports"]
    probes = sorted({binding[p] for p in stage_ports if binding[p] not in SUPPLY_NETS})

    # Kicked and quiet transients
    print("stages: %d kicks of %.1f fC over the ten stage nodes" % (KICKS, KICK_CHARGE * 1e15), flush=True)
    lines, times, targets = kick_deck(env, op, structure, period, probes)
    run(env, "kicks", lines)
    t, kicked = measure.read_wrdata(os.path.join(env["dir"], "kicked.txt"), 10)
    t_quiet, quiet = measure.read_wrdata(os.path.join(env["dir"], "quiet.txt"), 10 + len(probes))
    if len(t) != len(t_quiet) or np.max(np.abs(t - t_quiet)) > 1e-15:
        # The runs share every breakpoint, so their steps normally agree; otherwise compare on the quiet axis
        kicked = np.array([np.interp(t_quiet, t, v) for v in kicked])
        t = t_quiet
    x_kick, h_kick = impulse_sensitivity(t, kicked, quiet[:10], times, targets, period, vdd)
    print("stages: ISF rms %.3g s/C, mean %.3g s/C, largest %.3g s/C"
          % (np.sqrt(np.mean(h_kick ** 2)), np.mean(h_kick), np.max(np.abs(h_kick))), flush=True)

    # Device noise at the bias points of one stage
    phases, values = bias_samples(t, quiet[10:], probes, quiet[0], vdd)
    outputs = [p for p in STAGE_OUTPUTS if p in stage_ports]
    print("stages: %s noise at %d bias points of the cycle" % (instance, BIAS_POINTS), flush=True)
    include = None
    if structure["stage_lines"]:
        # The flat ring has no stage cell, so the fixture holds stage 0's devices carved out of it
        include = os.path.join(env["dir"], FLAT_STAGE_CELL + ".spice")
        with open(include, "w") as handle:
            handle.write("* stage %s carved out of the flat ring\n" % instance)
            handle.write("\n".join(structure["stage_lines"]) + "\n")
    run(env, "fixture", fixture_deck(env, stage_ports, binding, phases, values, outputs,
                                     structure["stage_cell"], include))

    # Refer each device's noise into each output through the ISF of that node
    f_hz, flicker_rate, white_rate, by_device = None, 0.0, 0.0, {}
    for port in outputs:
        index = structure["phase_index"].get(binding[port])
        if index is None:
            raise NoiseError("stage output %s drives no phase buffer" % binding[port])
        totals, flickers = {}, {}
        for j in range(BIAS_POINTS):
            vectors = read_raw(os.path.join(env["dir"], "fixture_%d_%s.raw" % (j, port)))
            f_hz = vectors["frequency"]
            total, flicker = device_spectra(vectors)
            for device in total:
                name = device.split(".", 1)[-1]
                totals.setdefault(name, []).append(total[device])
                flickers.setdefault(name, []).append(flicker.get(device, np.zeros_like(f_hz)))
        h = periodic(x_kick, h_kick, phases - index / 10.0)

        # Devices are independent, so each one's flicker is averaged over the cycle on its own
        for device in totals:
            coherent, white = isf_rates(h, totals[device], flickers[device])
            flicker_rate = flicker_rate + coherent
            white_rate = white_rate + white
            by_device[device] = by_device.get(device, 0.0) + coherent + white
    stages = len(structure["stages"])
    scale = stages / period ** 2
    flicker_f, white_f = scale * flicker_rate, scale * white_rate
    crossing = np.nonzero(flicker_f < white_f)[0]
    corner = f_hz[crossing[0]] if len(crossing) else np.inf
    by_device = {device: scale * rate for device, rate in by_device.items()}
    return f_hz, flicker_f + white_f, corner, by_device


# Bias and V-to-I path

def path_op_deck(env, op, structure, currents, name):
    vdd = env["vdd"]
    lines = deck_head("bias path operating points", env, options=PATH_OPTIONS)
    lines += ringsim.bench_lines(vdd, op["band"], op["vctrl"])
    nets = structure["path"]
    for k, net in enumerate(nets):
        lines.append("ip%d 0 %s dc 0" % (k, top_net(net, structure)))
    probe = " ".join("v(%s)" % top_net(net, structure) for net in nets)
    lines += ["", ".control", "set num_threads=1", "op",
              "wrdata %s %s" % (os.path.join(env["dir"], "%s_nominal.txt" % name), probe)]
    for k, current in enumerate(currents):
        lines += ["alter ip%d dc = %g" % (k, current), "op",
                  "wrdata %s %s" % (os.path.join(env["dir"], "%s_%d.txt" % (name, k)), probe),
                  "alter ip%d dc = 0" % k]
    lines += ["quit", ".endc", ".end"]
    return lines


def operating_values(path, count):
    """Node voltages of one operating point written by wrdata, which pairs each value with a scale."""
    if not os.path.isfile(path) or not open(path).read().strip():
        raise NoiseError("no operating point in %s" % path)
    try:
        data = np.loadtxt(path, dtype=float, ndmin=2)
    except ValueError as error:
        raise NoiseError("%s: unparsed line (%s)" % (path, error)) from None
    if data.shape != (1, 2 * count) or not np.all(np.isfinite(data)):
        raise NoiseError("%s holds %s numbers, expected one finite row of %d" % (path, data.shape, 2 * count))
    return data[0, 1::2]


def path_moves(env, op, structure, name, currents):
    """Change of every path node with each probe current, one row a probe."""
    nets = structure["path"]
    run(env, name, path_op_deck(env, op, structure, currents, name))
    nominal = operating_values(os.path.join(env["dir"], "%s_nominal.txt" % name), len(nets))
    rows = [operating_values(os.path.join(env["dir"], "%s_%d.txt" % (name, k)), len(nets)) - nominal
            for k in range(len(currents))]
    return np.array(rows)


def path_tran_deck(env, op, structure, currents, period):
    vdd = env["vdd"]
    step = period / FREQUENCY_STEPS_PER_PERIOD
    stop = FREQUENCY_SETTLE + FREQUENCY_SPAN
    lines = deck_head("bias path frequency steps", env)
    lines += ringsim.bench_lines(vdd, op["band"], op["vctrl"])
    for k, net in enumerate(structure["path"]):
        lines.append("ip%d 0 %s dc 0" % (k, top_net(net, structure)))
    phases = " ".join("v(%s)" % p for p in ringsim.PHASES)
    lines += [ringsim.start_ic(RING_INSTANCE, vdd), "", ".control", "set num_threads=1", "set wr_singlescale",
              "tran %g %g 0 %g" % (step, stop, step),
              "wrdata %s %s" % (os.path.join(env["dir"], "step_nominal.txt"), phases)]
    for k, current in enumerate(currents):
        lines += ["alter ip%d dc = %g" % (k, current), "tran %g %g 0 %g" % (step, stop, step),
                  "wrdata %s %s" % (os.path.join(env["dir"], "step_%d.txt" % k), phases),
                  "alter ip%d dc = 0" % k]
    lines += ["quit", ".endc", ".end"]
    return lines


def path_noise_deck(env, op, structure, gains):
    vdd = env["vdd"]
    lines = deck_head("bias path noise", env, options=PATH_OPTIONS)
    lines += ringsim.bench_lines(vdd, op["band"], op["vctrl"])
    terms = " + ".join("(%.6e) * v(%s)" % (gains[net], top_net(net, structure)) for net in structure["starve"])
    lines += ["bfsum fsum 0 v = %s" % terms, "vnin nin 0 dc 0 ac 1", "rnin nin 0 1meg noisy=0",
              "", ".control", "set num_threads=1", "set filetype=ascii",
              "noise v(fsum) vnin %s 1" % NOISE_SWEEP, "setplot noise1",
              "write %s" % os.path.join(env["dir"], "path_fsum.raw"), "destroy all"]
    for k, net in enumerate(structure["path"]):
        lines += ["noise v(%s) vnin %s" % (top_net(net, structure), NOISE_SWEEP), "setplot noise1",
                  "write %s" % os.path.join(env["dir"], "path_node_%d.raw" % k), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return lines


def gate_gains(moves, shifts, columns):
    """Frequency gain of each gate column, fitted to every step, and the largest misfit over the largest shift."""
    moves = np.asarray(moves, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if moves.ndim != 2 or moves.shape[0] != len(shifts) or len(shifts) < len(columns):
        raise NoiseError("%s node moves for %d frequency shifts and %d gates" % (moves.shape, len(shifts), len(columns)))
    if not (np.all(np.isfinite(moves)) and np.all(np.isfinite(shifts))) or not np.any(shifts):
        raise NoiseError("frequency steps are not finite or move nothing")
    gates = moves[:, columns]
    gains = np.linalg.lstsq(gates, shifts, rcond=None)[0]
    misfit = float(np.max(np.abs(gates @ gains - shifts)) / np.max(np.abs(shifts)))
    return gains, misfit


def in_path(instance, structure):
    """True for a device of the bias cell or of the ring outside its stages, banks and buffers."""
    parts = instance.split(".")
    if parts[0] == BIAS_INSTANCE:
        return True
    if parts[0] != RING_INSTANCE or len(parts) < 2:
        return False
    if structure["path_devices"] is not None:
        return parts[1] in structure["path_devices"]
    return parts[1] not in structure["stage_only_instances"]


def bias_path_noise(env, op, structure, period):
    """Frequency noise of the bias and V-to-I path, every device referred once to the starving gates."""
    vdd = env["vdd"]
    nets = structure["path"]
    print("bias path: nodes %s, starving gates %s" % (", ".join(nets), ", ".join(structure["starve"])), flush=True)

    # DC steps, sized from a small probe so that every node moves by about STEP_V
    own = np.diag(path_moves(env, op, structure, "path_probe", [PROBE_CURRENT] * len(nets))) / PROBE_CURRENT
    if not np.all(np.abs(own) > 0):
        raise NoiseError("a probe current does not move its own node")
    currents = STEP_V / own
    moves = path_moves(env, op, structure, "path_op", currents)

    # Frequency with each step
    run(env, "path_tran", path_tran_deck(env, op, structure, currents, period))
    frequencies = []
    for name in ["step_nominal"] + ["step_%d" % k for k in range(len(nets))]:
        t, waves = measure.read_wrdata(os.path.join(env["dir"], name + ".txt"), 10)
        frequencies.append(run_frequency(t, waves, vdd, FREQUENCY_SETTLE))
    f0 = frequencies[0]
    shifts = np.array(frequencies[1:]) - f0

    # Gains of the starving gates, each with the others held
    gains, misfit = gate_gains(moves, shifts, [nets.index(net) for net in structure["starve"]])
    gains = dict(zip(structure["starve"], gains))
    for net in structure["starve"]:
        print("bias path: df/dV at %s with the others held = %.4g MHz/V" % (net, gains[net] / 1e6), flush=True)
    print("bias path: the gate gains predict every step within %.1f %%" % (misfit * 100), flush=True)

    # Spectra
    run(env, "path_noise", path_noise_deck(env, op, structure, gains))
    vectors = read_raw(os.path.join(env["dir"], "path_fsum.raw"))
    f_hz = vectors["frequency"]
    total, _ = device_spectra(vectors)
    devices = {name: s for name, s in total.items() if in_path(name, structure)}
    rate = sum(devices.values())
    nodes = []
    for k, net in enumerate(nets):
        node_vectors = read_raw(os.path.join(env["dir"], "path_node_%d.raw" % k))
        nodes.append({"net": net, "df_dv": shifts[k] / moves[k, k],
                      "density": node_vectors["onoise_spectrum"] ** 2})
    return f_hz, rate, devices, nodes, f0, misfit


# Ring supply and regulator

def supply_step_lines(env, op, period):
    """Run file of the ring bench deck at the operating point, with the ring's supply port stepped each way."""
    vdd = env["vdd"]
    step = period / SUPPLY_STEPS_PER_PERIOD
    stop = FREQUENCY_SETTLE + FREQUENCY_SPAN
    lines = ringsim.run_file(env["header"], env["netlist"], env["temp"], vdd, op["band"], op["vctrl"],
                             "ring supply steps at band %d and %.4f V" % (op["band"], op["vctrl"]))
    probes = " ".join("v(%s)" % p for p in ringsim.PHASES) + " i(%s)" % SUPPLY_SOURCE
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for name, supply in supply_points(vdd):
        lines += ["alter %s dc = %.6g" % (SUPPLY_SOURCE, supply), "tran %g %g 0 %g" % (step, stop, step),
                  "wrdata %s %s" % (os.path.join(env["dir"], "supply_%s.txt" % name), probes), "destroy all"]
    return lines + ["quit", ".endc", ".end"]


def supply_points(vdd):
    return [("nominal", vdd), ("up", vdd + SUPPLY_STEP), ("down", vdd - SUPPLY_STEP)]


def supply_slope(f_up, f_down, step):
    """Frequency slope against the ring's supply in Hz/V, from runs a step above and a step below."""
    if not (np.isfinite(f_up) and np.isfinite(f_down) and np.isfinite(step)):
        raise NoiseError("supply step frequencies %r and %r over %r V are not finite" % (f_up, f_down, step))
    if not (step > 0 and f_up > 0 and f_down > 0):
        raise NoiseError("supply step of %r V with frequencies %r and %r Hz" % (step, f_up, f_down))
    return (f_up - f_down) / (2 * step)


def supply_current(t, p0, current, vdd, settle):
    """Mean current that the ring draws from its supply over the whole p0 periods after settle, in A.

    current is the supply source's branch current as ngspice gives it,
    negative while the source delivers.
    """
    t = np.asarray(t, dtype=float)
    late = t >= settle
    rises = measure.crossings(t[late], np.asarray(p0, dtype=float)[late], vdd / 2, "rise")
    if len(rises) < 3:
        raise NoiseError("%d rising p0 edges after %.3g s, 3 needed for a supply current" % (len(rises), settle))
    return measure.supply_power(t, current, vdd, rises[0], rises[-1], spice_sign=True) / vdd


def ring_supply(env, op, period):
    """Frequency slope of the ring against its supply port, and its mean supply current, at the operating point."""
    run(env, "supply_steps", supply_step_lines(env, op, period))
    frequencies, currents = {}, {}
    for name, supply in supply_points(env["vdd"]):
        t, waves = measure.read_wrdata(os.path.join(env["dir"], "supply_%s.txt" % name), len(ringsim.PHASES) + 1)
        frequencies[name] = run_frequency(t, waves[:-1], supply, FREQUENCY_SETTLE)
        currents[name] = supply_current(t, waves[0], waves[-1], supply, FREQUENCY_SETTLE)
    slope = supply_slope(frequencies["up"], frequencies["down"], SUPPLY_STEP)
    print("ring supply: %.3f MHz at %.3f V, %.3f MHz %.0f mV above, %.3f MHz %.0f mV below"
          % (frequencies["nominal"] / 1e6, env["vdd"], frequencies["up"] / 1e6, SUPPLY_STEP * 1e3,
             frequencies["down"] / 1e6, SUPPLY_STEP * 1e3), flush=True)
    print("ring supply: df/dV = %.1f MHz/V from the pair (%.1f above, %.1f below the operating point)"
          % (slope / 1e6, (frequencies["up"] - frequencies["nominal"]) / SUPPLY_STEP / 1e6,
             (frequencies["nominal"] - frequencies["down"]) / SUPPLY_STEP / 1e6), flush=True)
    print("ring supply: %.3f mA mean from the supply at the operating point" % (currents["nominal"] * 1e3),
          flush=True)
    return slope, currents["nominal"]


def supply_decoupling(netlist_path):
    """Lines of a cell DECOUPLING_CELL holding the ring cell's capacitors from its vdd port to its vss port."""
    with open(netlist_path) as handle:
        cells = subcircuits(handle.read())
    if RING_CELL not in cells:
        raise NoiseError("netlist %s has no subcircuit %s" % (netlist_path, RING_CELL))
    ports, lines = cells[RING_CELL]
    if not {"vdd", "vss"} <= {port.lower() for port in ports}:
        raise NoiseError("ring cell has ports %s, without vdd and vss" % " ".join(ports))
    kept = []
    for words in lines:
        head = words[0].lower()
        if head.startswith("c"):
            nets = words[1:3]
        elif head.startswith("x") and "cap" in instance_ports(words)[1].lower():
            nets = instance_ports(words)[2]
        else:
            continue
        if sorted(net.lower() for net in nets) == ["vdd", "vss"]:
            kept.append(" ".join(words))
    return [".subckt %s vdd vss" % DECOUPLING_CELL] + kept + [".ends %s" % DECOUPLING_CELL]


def regulator_lines(env, current, decoupling):
    """Run file of the regulator noise deck, its stand-in resistor set to carry current at vring."""
    vdd = env["vdd"]
    lines = ["* regulator output noise, the ring standing in as %.4g mA" % (current * 1e3),
             ".include %s" % env["header"], ".include %s" % env["netlist"], ".temp %g" % env["temp"],
             ".param vdd=%g rring=%.6g" % (vdd, vdd / current)] + decoupling
    lines += [".include %s" % REGULATOR_DECK, "", ".control", "set num_threads=1", "set filetype=ascii"]

    # Set the stand-in from vring, which moves a little with its own load
    for _ in range(LOAD_PASSES):
        lines += ["op", "let load = v(vring) / %.6e" % current, "alter rring = load"]
    lines += ["op", "let current = v(vring) / @rring[resistance]",
              "wrdata %s v(vring) current" % os.path.join(env["dir"], "regulator_op.txt"), "destroy all",
              "noise v(vring) vnin %s 1" % NOISE_SWEEP, "setplot noise1",
              "write %s" % os.path.join(env["dir"], "regulator.raw"), "quit", ".endc", ".end"]
    return lines


def regulator_devices(vectors):
    """Spectrum of vring and {device: density} of the bias cell's and the regulator's devices.

    Every device's share must add up to the spectrum, so a device outside
    those cells, or one that ngspice leaves out, fails.
    """
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise NoiseError("regulator noise plot holds no onoise_spectrum or frequency")
    density = vectors["onoise_spectrum"] ** 2
    if not np.all(density > 0):
        raise NoiseError("the spectrum of vring holds a zero")
    total, _ = device_spectra(vectors)
    devices = {name: s for name, s in total.items()
               if name.split(".")[0] in (BIAS_INSTANCE, REGULATOR_INSTANCE) and np.any(s > 0)}
    outside = sorted(name for name, s in total.items() if name not in devices and np.any(s > 0))
    if outside:
        raise NoiseError("devices outside the bias cell and the regulator add noise to vring: %s"
                         % ", ".join(outside))
    if not devices:
        raise NoiseError("no device of the bias cell or the regulator adds noise to vring")
    error = np.max(np.abs(sum(devices.values()) - density) / density)
    if error > LOAD_TOLERANCE:
        raise NoiseError("the devices' noise misses the spectrum of vring by %.1f %%" % (error * 100))
    return vectors["frequency"], density, devices


def regulator_noise(env, current, decoupling):
    """Noise density of vring (V^2/Hz) and each device's share, the ring standing in as a resistor."""
    print("regulator: vring loaded by %.3f mA and %d capacitors of the ring's supply decoupling"
          % (current * 1e3, len(decoupling) - 2), flush=True)
    run(env, "regulator", regulator_lines(env, current, decoupling))
    vring, drawn = operating_values(os.path.join(env["dir"], "regulator_op.txt"), 2)
    if not abs(drawn / current - 1) < LOAD_TOLERANCE:
        raise NoiseError("the stand-in draws %.4g mA, not the ring's %.4g mA" % (drawn * 1e3, current * 1e3))
    print("regulator: vring at %.4f V, stand-in of %.1f Ohm" % (vring, vring / drawn), flush=True)
    f_hz, density, devices = regulator_devices(read_raw(os.path.join(env["dir"], "regulator.raw")))
    for at in (1e4, 1e5, 1e6, 1e7):
        print("regulator: vring %.3g nV/rtHz at %g Hz" % (np.sqrt(np.interp(at, f_hz, density)) * 1e9, at),
              flush=True)
    return f_hz, density, devices


# Pump, filter and reference

def pump_noise_deck(env, op):
    vdd = env["vdd"]
    lines = deck_head("pump output noise, both sources on", env) + pump.bias_and_trim(op["code"], vdd)
    lines += ["vup up 0 dc %g" % vdd, "vupb upb 0 dc 0", "vdn dn 0 dc %g" % vdd, "vdnb dnb 0 dc 0",
              "xcp vdd 0 vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp",
              "vhold hold 0 dc %g" % op["vctrl"], "vsense hold vctrl 0", "hprobe probe 0 vsense 1",
              "vnin nin 0 dc 0 ac 1", "rnin nin 0 1meg noisy=0",
              "", ".control", "set num_threads=1", "set filetype=ascii",
              "noise v(probe) vnin %s 1" % NOISE_SWEEP, "setplot noise1",
              "write %s" % os.path.join(env["dir"], "pump.raw"), "quit", ".endc", ".end"]
    return lines


def pump_noise(env, op, loop):
    """Open-circuit vctrl noise from the pump, both sources on for the reset pulse each reference cycle."""
    run(env, "pump", pump_noise_deck(env, op))
    vectors = read_raw(os.path.join(env["dir"], "pump.raw"))
    f_hz = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    flicker = sum(device_spectra(vectors)[1].values())
    duty = op["reset_s"] * F_REF
    current = gated(total, flicker, duty)
    from model import linear
    impedance = linear.filter_impedance(2j * np.pi * f_hz, loop["r_ohm"], loop["c1_f"], loop["c2_f"])
    print("pump: %.3g pA/rtHz on at 1 MHz, duty %.4f" % (np.sqrt(np.interp(1e6, f_hz, total)) * 1e12, duty),
          flush=True)
    return f_hz, current * np.abs(impedance) ** 2


def filter_noise(env, op):
    """Open-circuit vctrl noise of the filter on its own, held by a noiseless 1 GOhm."""
    lines = deck_head("filter noise", env)
    lines += ["xlpf vctrl 0 lpf", "vhold hold 0 dc %g" % op["vctrl"], "rhold hold vctrl 1g noisy=0",
              "vnin nin 0 dc 0 ac 1", "rnin nin 0 1meg noisy=0",
              "", ".control", "set num_threads=1", "set filetype=ascii",
              "noise v(vctrl) vnin %s 1" % NOISE_SWEEP, "setplot noise1",
              "write %s" % os.path.join(env["dir"], "filter.raw"), "quit", ".endc", ".end"]
    run(env, "filter", lines)
    vectors = read_raw(os.path.join(env["dir"], "filter.raw"))
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


REF_EDGE = 100e-12
REF_SOURCE_OHM = 50


def reference_noise(env):
    """Phase noise of the reference through its kit buffer, from the buffer's input noise at its trip point.

    Slow noise moves the trip point and so the edge by v / slew. White noise
    is sampled once a reference cycle over an aperture of about one input
    edge, so it aliases flat into 0 to f_ref / 2.
    """
    vdd = env["vdd"]
    lines = deck_head("reference buffer noise", env, std_cells=True)
    lines += ["vclk clk 0 dc 0 ac 1", "rclk clk in %g" % REF_SOURCE_OHM,
              "xrefbuf in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
              "vsup vdd 0 dc %g" % vdd,
              "vfb fb 0 dc 0",
              "xpfd vdd 0 ref fb up upb dn dnb pfd",
              "", ".control", "set num_threads=1", "set filetype=ascii",
              "dc vclk 0 %g 1m" % vdd,
              "wrdata %s v(ref)" % os.path.join(env["dir"], "buffer_dc.txt"), "quit", ".endc", ".end"]
    run(env, "buffer_dc", lines)
    v_in, (v_out,) = measure.read_wrdata(os.path.join(env["dir"], "buffer_dc.txt"), 1)
    trips = measure.crossings(v_in, v_out, vdd / 2, "rise")
    if len(trips) != 1:
        raise NoiseError("reference buffer crosses mid-rail %d times in its DC sweep" % len(trips))
    lines[lines.index("dc vclk 0 %g 1m" % vdd):] = [
        "alter vclk dc = %.6g" % trips[0], "noise v(ref) vclk %s 1" % BUFFER_SWEEP, "setplot noise1",
        "write %s" % os.path.join(env["dir"], "buffer.raw"), "quit", ".endc", ".end"]
    run(env, "buffer", lines)
    vectors = read_raw(os.path.join(env["dir"], "buffer.raw"))
    f_hz = vectors["frequency"]
    inside = f_hz <= 100e6 * (1 + 1e-9)
    density = vectors["inoise_spectrum"] ** 2
    slew = vdd / REF_EDGE
    white = float(np.min(density))
    aliased = white / (2 * REF_EDGE) / slew ** 2 / (F_REF / 2)
    timing = density[inside] / slew ** 2 + aliased
    print("reference: trip at %.3f V, %.3g nV/rtHz at 10 kHz and %.3g nV/rtHz white at the input"
          % (trips[0], np.sqrt(np.interp(1e4, f_hz, density)) * 1e9, np.sqrt(white) * 1e9), flush=True)
    return f_hz[inside], (2 * np.pi * F_REF) ** 2 * timing


# Estimate

def estimate(env, op, loop=None, plot_path=None):
    """Integrated jitter at the operating point op, in all and by source, with its figures.

    op holds band, vctrl, kvco (Hz/V), code, icp (A) and reset_s (s); loop
    may give r_ohm, c1_f and c2_f of the filter at the corner.
    """
    loop = dict(FILTER, **(loop or {}))
    cpu_start, wall_start = cpu_seconds(), time.time()
    structure = ring_structure(env["netlist"])
    bind_bench(structure, ringsim.bench_lines(env["vdd"], op["band"], op["vctrl"]))
    print("ring: %s netlist, %d stages, fixture of %s" % (structure["form"], len(structure["stages"]),
                                                          structure["stages"][0][0]), flush=True)
    period = 1.0 / ringsim.TARGET_HZ

    # Sources
    f_path, path_rate, devices, nodes, f0, misfit = bias_path_noise(env, op, structure, period)
    period = 1.0 / f0
    supply_gain, supply_current_a = ring_supply(env, op, period)
    f_reg, vring_density, reg_devices = regulator_noise(env, supply_current_a,
                                                        supply_decoupling(env["netlist"]))
    f_stage, stage_rate, corner, stage_devices = stage_noise(env, op, structure, period)
    f_pump, pump_v = pump_noise(env, op, loop)
    f_filter, filter_v = filter_noise(env, op)
    f_ref, ref_phase = reference_noise(env)
    regulator = phase_noise.Source("regulator", phase_noise.FREQUENCY, f_reg, supply_gain ** 2 * vring_density)
    sources = [phase_noise.Source("stages", phase_noise.FREQUENCY, f_stage, stage_rate),
               phase_noise.Source("bias", phase_noise.FREQUENCY, f_path, path_rate),
               regulator,
               phase_noise.Source("pump", phase_noise.CONTROL, f_pump, pump_v),
               phase_noise.Source("filter", phase_noise.CONTROL, f_filter, filter_v),
               phase_noise.Source("reference", phase_noise.REFERENCE, f_ref, ref_phase)]

    # Closed loop
    open_loop = phase_noise.plan_loop(op["kvco"], op["icp"], loop["r_ohm"], loop["c1_f"], loop["c2_f"], DIVIDE)
    total, parts, f_grid, spectra = phase_noise.jitter(sources, open_loop, op["kvco"], DIVIDE)
    oscillator = phase_noise.Source("oscillator", phase_noise.FREQUENCY, f_stage,
                                    stage_rate + np.interp(f_stage, f_path, path_rate)
                                    + np.interp(f_stage, f_reg, regulator.psd))
    figures = {"jitter_ps": total * 1e12}
    for name, value in parts.items():
        figures["jitter_%s_ps" % name] = value * 1e12
    figures["l_1mhz_dbc"] = float(phase_noise.free_running_dbc(oscillator, 1e6, op["kvco"])[0])
    figures["l_1mhz_stages_dbc"] = float(phase_noise.free_running_dbc(sources[0], 1e6, op["kvco"])[0])
    figures["l_1mhz_bias_dbc"] = float(phase_noise.free_running_dbc(sources[1], 1e6, op["kvco"])[0])
    figures["l_1mhz_regulator_dbc"] = float(phase_noise.free_running_dbc(regulator, 1e6, op["kvco"])[0])
    figures["ring_supply_mhz_per_v"] = supply_gain / 1e6
    figures["ring_supply_ma"] = supply_current_a * 1e3
    figures["vring_noise_1mhz_nv"] = float(np.sqrt(np.interp(1e6, f_reg, vring_density)) * 1e9)
    figures["stage_flicker_corner_mhz"] = corner / 1e6
    figures["path_gain_misfit_pct"] = misfit * 100

    # Each path node alone, which counts its upstream devices again
    for node in nodes:
        alone = phase_noise.Source(node["net"], phase_noise.FREQUENCY, f_path, node["df_dv"] ** 2 * node["density"])
        jitter_alone = phase_noise.jitter([alone], open_loop, op["kvco"], DIVIDE)[0]
        print("bias path: node %-6s %8.1f MHz/V  %8.2f nV/rtHz at 1 MHz  %8.1f ps if counted alone"
              % (node["net"], node["df_dv"] / 1e6, np.sqrt(np.interp(1e6, f_path, node["density"])) * 1e9,
                 jitter_alone * 1e12), flush=True)

    # Largest devices of the path, each in the closed loop
    by_device = {name: phase_noise.jitter([phase_noise.Source(name, phase_noise.FREQUENCY, f_path, density)],
                                          open_loop, op["kvco"], DIVIDE)[0]
                 for name, density in devices.items()}
    for name in sorted(by_device, key=lambda name: -by_device[name])[:8]:
        print("bias path: device %-16s %8.2f ps, %.3g Hz/rtHz at 100 kHz"
              % (name, by_device[name] * 1e12, np.sqrt(np.interp(1e5, f_path, devices[name]))), flush=True)

    # Largest devices of the regulator and its bias, each in the closed loop
    by_device = {name: phase_noise.jitter([phase_noise.Source(name, phase_noise.FREQUENCY, f_reg,
                                                              supply_gain ** 2 * density)],
                                          open_loop, op["kvco"], DIVIDE)[0]
                 for name, density in reg_devices.items()}
    for name in sorted(by_device, key=lambda name: -by_device[name])[:8]:
        share = np.interp(1e6, f_reg, reg_devices[name]) / np.interp(1e6, f_reg, vring_density)
        print("regulator: device %-20s %8.2f ps, %.3g nV/rtHz at 1 MHz (%.0f %% of the power)"
              % (name, by_device[name] * 1e12, np.sqrt(np.interp(1e6, f_reg, reg_devices[name])) * 1e9,
                 share * 100), flush=True)

    # Largest devices of one stage, each in the closed loop and summed over the stages
    by_device = {name: phase_noise.jitter([phase_noise.Source(name, phase_noise.FREQUENCY, f_stage, density)],
                                          open_loop, op["kvco"], DIVIDE)[0]
                 for name, density in stage_devices.items()}
    for name in sorted(by_device, key=lambda name: -by_device[name])[:6]:
        print("stages: device %-16s %8.2f ps summed over the stages" % (name, by_device[name] * 1e12), flush=True)

    if plot_path:
        phase_noise.plot(plot_path, f_grid, spectra, parts,
                         "Output phase noise by source at %s (model estimate)" % env["corner"])
    figures["noise_cpu_s"] = cpu_seconds() - cpu_start
    print("estimate: %.0f s of simulator CPU, %.0f s wall" % (figures["noise_cpu_s"], time.time() - wall_start),
          flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="PNG of the output phase noise by source")
    args = parser.parse_args()
    env = pump.environment()
    print("noise estimate at %s, %g V, %g C" % (env["corner"], env["vdd"], env["temp"]), flush=True)
    op = operating_point(env)
    plot = args.plot or os.path.join(env["dir"], "phase_noise_%s.png" % env["corner"])
    figures = estimate(env, op, plot_path=plot)
    print("Random jitter is a model estimate from simulated sensitivities and device noise, "
          "not from a noiseless transient.")
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, pump.BenchError, ringsim.SimulationError, ValueError) as error:
        print("noise estimate failed: %s" % error)
        sys.exit(1)
