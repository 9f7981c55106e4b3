"""Sums the extracted wiring capacitance on each coupled node of the IF amplifier."""
import argparse
import collections
import pathlib
import re

# Each stage output and the gate behind its coupling capacitor are one node at IF
NODES = {
    "1p": ["in_p", "g1p"], "1n": ["in_n", "g1n"],
    "2p": ["o1p", "g2p"], "2n": ["o1n", "g2n"],
    "3p": ["o2p", "g3p"], "3n": ["o2n", "g3n"],
    "4p": ["out_p"], "4n": ["out_n"],
}
GROUND = {"vss"}
SIGNALS = {net for nets in NODES.values() for net in nets}

# Plate and wiring that the stages were sized for (spice/wurx_ifamp.spice), a node: 12 fF of plate and
# 3 fF of wiring at each gate, 10 fF of wiring at each output
ESTIMATE_FF = {"1": 15.0, "2": 25.0, "3": 25.0, "4": 10.0}


def read_capacitors(path):
    pairs = collections.defaultdict(float)
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not re.match(r"^C", fields[0], re.I):
            continue
        a, b, value = fields[1], fields[2], float(fields[3])
        pairs[tuple(sorted((a, b)))] += value * 1e15
    return pairs


def node_of(net):
    for node, nets in NODES.items():
        if net in nets:
            return node
    return None


def table(pairs):
    rows = {}
    for node, nets in NODES.items():
        partner = node[:-1] + ("n" if node.endswith("p") else "p")
        sums = collections.Counter()
        for (a, b), value in pairs.items():
            if (a in nets) == (b in nets):
                continue
            other = b if a in nets else a
            if other in GROUND:
                sums["ground"] += value
            elif node_of(other) == partner:
                sums["pair"] += value
            elif other in SIGNALS:
                sums["signal"] += value
            else:
                sums["rail"] += value
        sums["effective"] = sums["ground"] + sums["rail"] + 2 * sums["pair"] + sums["signal"]
        sums["beyond"] = sums["effective"] - ESTIMATE_FF[node[0]]
        rows[node] = sums
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/wurx_ifamp.spice")
    parser.add_argument("--detail", action="store_true", help="list every capacitor above 0.2 fF on each node")
    arguments = parser.parse_args()
    pairs = read_capacitors(arguments.netlist)
    columns = ["ground", "rail", "pair", "signal", "effective", "beyond"]
    print(f"{'node':24s}" + "".join(f"{column:>10s}" for column in columns) + "   (fF; pair counts twice in effective)")
    for node, sums in table(pairs).items():
        print(f"{' + '.join(NODES[node]):24s}" + "".join(f"{sums[column]:10.2f}" for column in columns))
        if arguments.detail:
            nets = NODES[node]
            for (a, b), value in sorted(pairs.items(), key=lambda item: -item[1]):
                if (a in nets) != (b in nets) and value > 0.2:
                    print(f"    {a:>12s} {b:<12s} {value:7.2f}")


if __name__ == "__main__":
    main()
