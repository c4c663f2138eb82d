# ------------------------------------------------------------
# loop_resistance.py  wiring resistance around M10 from RC extraction
# ------------------------------------------------------------
import sys

import numpy as np

RESISTOR = "sky130_fd_pr__res_high_po"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def net(node):
    return node.split(".")[0]


def read(path):
    wires = []
    devices = []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("R"):
            wires.append((words[1], words[2], float(words[3])))
        elif words[0].startswith("X"):
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            position = words.index(model)
            values = dict(word.split("=") for word in words[position + 1:] if "=" in word)
            devices.append((words[1:position], model, values))
    return wires, devices


# Resistance between two node sets of one net, each set taken as one
# node. Conjugate gradients with a diagonal preconditioner, bounded by
# an iteration count.
def resistance(wires, name, sources, sinks, iterations=200000):
    nodes = {}
    for a, b, _ in wires:
        if net(a) == name:
            nodes.setdefault(a, len(nodes))
            nodes.setdefault(b, len(nodes))
    merged = {}
    for node in nodes:
        merged[node] = "source" if node in sources else "sink" if node in sinks else node
    index = {}
    for node in merged.values():
        if node != "sink":
            index.setdefault(node, len(index))
    if "source" not in index:
        raise SystemExit(f"loop_resistance: no source node on {name}")

    rows, columns, conductances = [], [], []
    diagonal = np.zeros(len(index))
    for a, b, value in wires:
        if net(a) != name:
            continue
        a, b = merged[a], merged[b]
        if a == b:
            continue
        conductance = 1.0 / max(value, 1e-6)
        for one, other in ((a, b), (b, a)):
            if one == "sink":
                continue
            diagonal[index[one]] += conductance
            if other != "sink":
                rows.append(index[one])
                columns.append(index[other])
                conductances.append(conductance)
    rows = np.array(rows)
    columns = np.array(columns)
    conductances = np.array(conductances)

    def apply(vector):
        result = diagonal * vector
        np.add.at(result, rows, -conductances * vector[columns])
        return result

    current = np.zeros(len(index))
    current[index["source"]] = 1.0
    voltage = np.zeros(len(index))
    residual = current.copy()
    step = residual / diagonal
    direction = step.copy()
    product = residual @ step
    for _ in range(iterations):
        applied = apply(direction)
        alpha = product / (direction @ applied)
        voltage += alpha * direction
        residual -= alpha * applied
        if np.linalg.norm(residual) < 1e-12:
            break
        step = residual / diagonal
        updated = residual @ step
        direction = step + (updated / product) * direction
        product = updated
    else:
        raise SystemExit(f"loop_resistance: {name} did not converge")
    return voltage[index["source"]]


def main(path):
    wires, devices = read(path)

    switches = [d for d in devices
                if d[1] == NFET and net(d[0][1]) == "HYS" and abs(float(d[2]["w"]) - 14) < 0.01
                and "GND" in (net(d[0][0]), net(d[0][2]))]
    if not switches:
        raise SystemExit("loop_resistance: M10 not found")
    drains, sources = set(), set()
    for terminals, _, _ in switches:
        for node in (terminals[0], terminals[2]):
            (sources if net(node) == "GND" else drains).add(node)
    middle = net(next(iter(drains)))

    # R5 is the segment on MID whose other end meets a segment on GND.
    resistors = [d[0] for d in devices if d[1] == RESISTOR]
    r5_top = r5_bottom = None
    for terminals in resistors:
        ends = terminals[:2]
        if middle not in map(net, ends):
            continue
        top = next(node for node in ends if net(node) == middle)
        inner = net(next(node for node in ends if node != top))
        for other in resistors:
            if other is terminals or inner not in map(net, other[:2]):
                continue
            far = next(node for node in other[:2] if net(node) != inner)
            if net(far) == "GND":
                r5_top, r5_bottom = top, far
    if r5_top is None:
        raise SystemExit("loop_resistance: R5 not found")

    mid_side = resistance(wires, middle, drains, {r5_top})
    ground_side = resistance(wires, "GND", sources, {r5_bottom})
    print(f"mid_side_ohm = {mid_side:.2f}")
    print(f"ground_side_ohm = {ground_side:.2f}")
    print(f"loop_ohm = {mid_side + ground_side:.2f}")


if __name__ == "__main__":
    main(sys.argv[1])
