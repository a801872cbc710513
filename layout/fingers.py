"""Join the fingers of an extracted netlist"""

import sys

SIZE_WORDS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_device(line):
    """Instance, nets, model and parameters of one X line of a kit device."""
    words = line.split()
    nets, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nets.append(word)
    if len(nets) < 3:
        raise ValueError("device line with too few nets: %s" % line)
    return words[0], nets[:-1], nets[-1], params


def group_key(nets, model, params):
    """Devices with equal keys are parallel copies of one device."""
    if "fet" in model:
        if len(nets) != 4:
            raise ValueError("transistor %s with %d nets" % (model, len(nets)))
        drain, gate, source, body = nets
        terminals = (tuple(sorted((drain, source))), gate, body)
    else:
        terminals = tuple(nets)
    sizes = tuple(sorted((k, v) for k, v in params.items() if k not in SIZE_WORDS + ("m", "mult", "mf")))
    return (model, terminals, sizes)


def join(text):
    """Netlist text with each set of parallel equal devices as one multiplied instance."""
    lines = logical_lines(text)
    groups, order, kept = {}, [], []
    for index, line in enumerate(lines):
        # The kit's resistors are behavioural and ngspice does not multiply them by m, so each stays apart
        if line[:1] in "Xx" and "sky130_fd_pr__" in line and "__res_" not in line:
            name, nets, model, params = parse_device(line)
            if int(float(params.get("m", "1"))) != 1:
                raise ValueError("device %s already multiplied" % name)
            key = group_key(nets, model, params)
            if key not in groups:
                groups[key] = []
                order.append((index, key))
            groups[key].append((name, nets, params))
        else:
            kept.append((index, line))

    # Write each group where its first device stood
    devices = []
    for index, key in order:
        members = groups[key]
        name, nets, params = members[0]
        model = key[0]
        count = len(members)
        words = [name] + nets + [model]
        words += ["%s=%s" % (k, v) for k, v in params.items() if k not in SIZE_WORDS]
        for k in SIZE_WORDS:
            if k in params:
                mean = sum(float(p[k]) for _, _, p in members) / count
                words.append("%s=%.6g" % (k, mean))
        if count > 1:
            words.append("m=%d" % count)
            if "fet" in model:
                words.append("mult=%d" % count)
            elif "cap_mim" in model:
                words.append("mf=%d" % count)
        devices.append((index, " ".join(words)))
    return "\n".join(line for _, line in sorted(kept + devices)) + "\n", sum(len(g) for g in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        print("usage: fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    with open(sys.argv[1]) as handle:
        text = handle.read()
    joined, before, after = join(text)
    if before == 0:
        print("fingers: no kit device in %s" % sys.argv[1], file=sys.stderr)
        return 1
    with open(sys.argv[2], "w") as handle:
        handle.write("* joined by layout/fingers.py from %s\n" % sys.argv[1])
        handle.write(joined)
    print("fingers: %d devices joined into %d" % (before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main())
