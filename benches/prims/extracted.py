import math
import os
import re
import subprocess
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NGSPICE_LIMIT_S = 600


class BenchError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    mantissa = text[:match.start(3)] if match.group(3) else text
    return float(mantissa) * SCALE.get((match.group(3) or "").lower(), 1.0)


# EXTRACTED NETLIST
def read_netlist(path):
    """Every subcircuit's ports, its R and C lines as written, its resistors as (node, node,
    ohm), the nodes they touch and its MOS devices as (name, drain, source). Any other line
    raises BenchError."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"netlist {path} unreadable ({error})")

    cells = {}
    name = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path.name}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()

        if head == ".subckt":
            if name is not None or len(words) < 3:
                raise BenchError(f"{where}: .subckt not understood: {line.strip()}")
            name = words[1]
            if name in cells:
                raise BenchError(f"{where}: subcircuit {name} defined twice")
            cells[name] = {"ports": tuple(words[2:]), "lines": [], "nodes": set(),
                           "resistors": [], "devices": []}
        elif head == ".ends":
            if name is None or len(words) > 2 or (len(words) == 2 and words[1] != name):
                raise BenchError(f"{where}: .ends not understood: {line.strip()}")
            name = None
        elif name is None:
            raise BenchError(f"{where}: line outside a subcircuit: {line.strip()}")
        elif head[0] in "rc":
            amount = value(words[3]) if len(words) == 4 else None
            if amount is None or amount <= 0:
                raise BenchError(f"{where}: element not understood: {line.strip()}")
            cells[name]["lines"].append(line.strip())
            cells[name]["nodes"].update(words[1:3])
            if head[0] == "r":
                cells[name]["resistors"].append((words[1], words[2], amount))
        elif head[0] == "x":
            params = [word for word in words[1:] if "=" in word]
            plain = words[1:len(words) - len(params)]
            if (len(plain) != 5 or plain[4] not in MODELS
                    or words[len(plain) + 1:] != params):
                raise BenchError(f"{where}: device line not understood: {line.strip()}")
            cells[name]["devices"].append((words[0], plain[0], plain[2]))
        else:
            raise BenchError(f"{where}: line not understood: {line.strip()}")

    if name is not None:
        raise BenchError(f"{path.name}: subcircuit {name} has no .ends")
    return cells


def check_ports(cells, expected):
    """Each cell of expected ({cell: ports}) present with exactly those ports."""
    for cell, ports in expected.items():
        if cell not in cells:
            raise BenchError(f"subcircuit {cell} missing from the netlist")
        found = cells[cell]["ports"]
        for port in ports:
            if port not in found:
                raise BenchError(f"{cell}: port {port} missing (ports: {' '.join(found)})")
        if found != ports:
            raise BenchError(f"{cell}: ports {' '.join(found)}, expected {' '.join(ports)}")


def inputs():
    """(netlist, run folder) from the variables signoff sets."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not netlist or not run_dir:
        raise BenchError("SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    netlist, run_dir = Path(netlist), Path(run_dir)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} missing")
    if not run_dir.is_dir():
        raise BenchError(f"run folder {run_dir} missing")
    return netlist, run_dir


# BENCH RUN
def simulate(run_dir, deck, log, expected):
    """Runs deck in run_dir and returns [(name, text)] for each expected figure, printed once
    and finite."""
    # HOME is the run folder, so that no user .spiceinit reaches the deck.
    try:
        out = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True,
                             text=True, timeout=NGSPICE_LIMIT_S,
                             env={**os.environ, "HOME": str(run_dir)})
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish within {NGSPICE_LIMIT_S} s")
    text = out.stdout + out.stderr
    (run_dir / log).write_text(text)

    if out.returncode != 0:
        raise BenchError(f"ngspice exited with {out.returncode} ({log})")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0].strip()}")

    figures = FIGURE.findall(out.stdout)
    names = [name for name, _ in figures]
    for name in expected:
        if names.count(name) != 1:
            raise BenchError(f"figure {name} printed {names.count(name)} times ({log})")
    result = dict(figures)
    for name in expected:
        try:
            number = float(result[name])
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not a number: {result[name]}")
    return [(name, result[name]) for name in expected]


def entry(name, main):
    """Runs a bench's main, and on a BenchError prints one line and exits 1."""
    try:
        main()
    except BenchError as error:
        print(f"{name}: {error}, so no figure", file=sys.stderr)
        sys.exit(1)
