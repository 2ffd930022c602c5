"""Comparator wire loads from the drawn core's extraction.

Sums the wiring capacitance of each net in the capacitance-only extraction of the comparator
(`signoff extract signoff/comparator.toml comparator` writes build/extracted/comparator.spice) and
writes spice/comparator_wire_loads.inc, lumped to ground for the converter benches. A capacitor to a
supply counts whole on its net; a coupling capacitor between two signal nets counts half on each,
because the two nets mostly move together or apart in equal measure.
Usage: python3 tools/wire_loads.py EXTRACTED_NETLIST LAYOUT_COMMIT
"""
import collections
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
SUPPLIES = {"vdd", "vss", "0"}


def net_capacitance(path):
    total = collections.Counter()
    with open(path) as netlist:
        for line in netlist:
            if line[:1] not in "cC":
                continue
            fields = line.split()
            match = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", fields[3])
            value = float(match[1]) * SCALE[match[2][:1].lower()]
            nets = [net for net in fields[1:3] if net.lower() not in SUPPLIES]
            for net in nets:
                total[net] += value / len(nets)
    if not total:
        raise SystemExit(f"{path}: no capacitors")
    return {net: value * 1e15 for net, value in total.items()}


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    wiring = net_capacitance(sys.argv[1])
    lines = [
        "* Comparator wire loads for the converter benches",
        "* Written by tools/wire_loads.py from the capacitance-only extraction of the drawn core",
        f"* (layout/comparator.tcl at {sys.argv[2]}). Nets that should match (inp and inn, each trim drain",
        "* and its balance node) take the mean of the pair, so that the estimate adds no offset of its own.",
    ]

    # write one lumped capacitor, with a label on the first of a group
    def capacitor(net, value, label=None):
        line = f"cw{net} {net} vss {value:.1f}f"
        lines.append(f"{line:<34}$ {label}" if label else line)

    # pairs and single nets of the core
    groups = [
        (("inp", "inn"), "metal5 input trunks over the trim gates"),
        (("tail",), "tail bus of every row"),
        (("intp", "intn"), "integration nodes to the switches and the latch"),
        (("latchp", "latchn"), "latch nodes"),
        (("latchpb", "latchnb"), "sense inverter outputs"),
        (("outp", "outn"), "output latch and the run to the pins"),
        (("reset",), "clock inverter output to the tail and reset switches"),
    ]
    for nets, label in groups:
        mean = sum(wiring[net] for net in nets) / len(nets)
        for index, net in enumerate(nets):
            capacitor(net, mean, label if index == 0 else None)

    # trim drains and their balance nodes
    lines += ["", "* trim drain and balance nodes, each pair padded to equal wiring in the layout"]
    for kind, count, label in (("coarse", 7, "coarse trim drains"), ("fine", 3, "fine trim drains")):
        for side in "pn":
            for k in range(count):
                drain, balance = f"{kind}{side}{k}", f"load{kind[0]}{side}{k}"
                mean = (wiring[drain] + wiring[balance]) / 2
                capacitor(drain, mean, label)
                capacitor(balance, mean)
                label = None

    with open("spice/comparator_wire_loads.inc", "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"wire_loads: {sum(1 for line in lines if line.startswith('cw'))} capacitors written")


if __name__ == "__main__":
    main()
