from __future__ import annotations

import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

# The LNA's two halves: each net and its mirror
LNA_SWAP = {"inp": "inn", "outp": "outn", "g1": "g2", "g3": "g4"}


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    cell: str
    params: tuple[str, ...]


# NETLIST READING
def subcircuits(text: str) -> dict[str, tuple[tuple[str, ...], list[Instance]]]:
    """Every .subckt of a netlist: its ports and its X instances. Other element lines raise,
    so that a netlist this reader cannot follow is never taken as symmetric."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"unexpected .subckt: {line!r}")
            current = words[1]
            cells[current] = (tuple(words[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f".ends outside a subcircuit: {line!r}")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ValueError(f"element outside a subcircuit: {line!r}")
        elif keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ValueError(f"instance without nodes or cell: {line!r}")
            cells[current][1].append(Instance(words[0], tuple(plain[:-1]), plain[-1],
                                              tuple(sorted(w for w in words if "=" in w))))
        else:
            raise ValueError(f"element this reader does not follow: {line!r}")
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells


def side_ports(ports: tuple[str, ...]) -> dict[str, str]:
    """A pair's port swap: two-letter ports ending in a and b (da/db, ga/gb, sa/sb)."""
    swap = {}
    for port in ports:
        if len(port) == 2 and port[1] in "ab":
            twin = port[0] + ("b" if port[1] == "a" else "a")
            if twin in ports:
                swap[port] = twin
    return swap


# MIRROR IMAGE
def _involution(mapping: dict[str, str]) -> dict[str, str]:
    full = dict(mapping)
    for key, value in mapping.items():
        if full.setdefault(value, key) != key:
            raise ValueError(f"swap: {value} is mapped twice")
    return full


def asymmetry(cells, cell: str, swap: dict[str, str]) -> list[str]:
    """Instances of cell with no mirror image under swap (nets renamed both ways). A child
    with a/b side ports is mirrored by swapping them, and must itself be symmetric."""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    swap = _involution(swap)
    _, instances = cells[cell]
    problems = []

    def image(instance):
        mapped = [swap.get(node, node) for node in instance.nodes]
        if instance.cell not in cells:
            return tuple(mapped)
        child_ports = cells[instance.cell][0]
        if len(child_ports) != len(mapped):
            raise ValueError(f"{cell}.{instance.name}: {len(mapped)} nodes for "
                             f"{len(child_ports)} ports of {instance.cell}")
        child_swap = side_ports(child_ports)
        return tuple(mapped[child_ports.index(child_swap.get(port, port))]
                     for port in child_ports)

    present = Counter((i.cell, i.nodes, i.params) for i in instances)
    mirrored = Counter((i.cell, image(i), i.params) for i in instances)
    for key in sorted(set(present) | set(mirrored)):
        if present[key] != mirrored[key]:
            kind, nodes, _ = key
            names = [i.name for i in instances if (i.cell, i.nodes) == (kind, nodes)]
            where = ", ".join(names) if names else "no instance"
            problems.append(f"{cell}: {kind} on ({' '.join(nodes)}) appears {present[key]} "
                            f"times and {mirrored[key]} times mirrored ({where})")

    for child in sorted({i.cell for i in instances if i.cell in cells}):
        child_swap = side_ports(cells[child][0])
        if child_swap:
            problems += asymmetry(cells, child, child_swap)
    return problems


# CROSS-COUPLING
def coupling_problems(cells, cell: str) -> list[str]:
    """Every gate of a pair must be driven through a capacitor, and each such capacitor must
    come from the input of the other half. A half's input is the source of the
    separate-source pair's device that drives its output."""
    _, instances = cells[cell]
    devices = []
    for instance in instances:
        child_ports = cells.get(instance.cell, ((), []))[0]
        swap = side_ports(child_ports)
        for side in ("a", "b"):
            if "d" + side in swap and "g" + side in swap:
                net = dict(zip(child_ports, instance.nodes))
                source = net.get("s" + side)
                devices.append((instance.name + side, net["d" + side], net["g" + side], source))
    if not devices:
        return [f"{cell}: no pair found"]

    half_input = {drain: source for _, drain, _, source in devices if source is not None}
    inputs = set(half_input.values())
    feeds = {gate: [] for _, _, gate, _ in devices}
    for instance in instances:
        if cells.get(instance.cell, ((), []))[0] != ("top", "bot"):
            continue
        for gate, other in (instance.nodes, instance.nodes[::-1]):
            if gate in feeds:
                feeds[gate].append((instance.name, other))

    problems = []
    for name, drain, gate, _ in devices:
        if not feeds[gate]:
            problems.append(f"{name}'s gate {gate} has no coupling capacitor")
        for capacitor, other in feeds[gate]:
            if other not in inputs:
                problems.append(f"{capacitor}: {name}'s gate {gate} is fed from {other}, "
                                f"which is no input")
            elif drain not in half_input:
                problems.append(f"{capacitor}: {name}'s output {drain} has no input")
            elif other == half_input[drain]:
                problems.append(f"{capacitor}: {name}'s gate {gate} is fed from {other}, "
                                f"the input of its own half")
    return problems


# COMMAND LINE
def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m sugiweave.checks.symmetry NETLIST CELL", file=sys.stderr)
        return 2
    cells = subcircuits(Path(argv[0]).read_text())
    problems = asymmetry(cells, argv[1], LNA_SWAP) + coupling_problems(cells, argv[1])
    for problem in problems:
        print(f"FAIL {problem}")
    if not problems:
        print(f"PASS {argv[1]}: symmetric under {LNA_SWAP}, every gate fed from the other half")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
