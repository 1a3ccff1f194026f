"""Own ngspice runs: a folder each under build/runs/, one thread, fixed seed, the kit's OSDI
models spelled out in a .spiceinit there (the machine's PDK variable is another kit's).
A run prints figures as 'name = number'; a missing figure, an ngspice error line, a non-zero
exit or a time-out raises SpiceError: a run that can't be read is never a zero.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kits

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIMEOUT_S = 120          # a guard against a hung process; runs take well under a second


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float


def corners() -> list[Corner]:
    """The LNA specification's corners, in its order."""
    data = tomllib.loads(LIMITS.read_text())
    return [Corner(c["name"], c["process"], c["res"], c["cap"], float(c["vdd"]),
                   float(c["temp"])) for c in data["corner"]]


def corner(name: str) -> Corner:
    for c in corners():
        if c.name == name:
            return c
    raise ValueError(f"corner: no corner {name!r} in {LIMITS.name}")


def header(c: Corner) -> str:
    models = os.path.join(kits.get("ihp-sg13g2").root, "libs.tech", "ngspice", "models")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c.process}",
        f".lib {models}/cornerRES.lib res_{c.res}",
        f".lib {models}/cornerCAP.lib cap_{c.cap}",
        f".temp {c.temp:g}",
        f".param vdd={c.vdd:g}",
        ".option seed=1",
    ])


def parse(text: str, names: tuple[str, ...]) -> dict:
    """Figures printed as 'name = number'; every name asked for must be there, finite."""
    for line in text.splitlines():
        if re.match(r"\s*(Error|error)\b", line) or "no such vector" in line:
            raise SpiceError(f"ngspice: {line.strip()}")
    found = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            raise SpiceError(f"ngspice: cannot read {m.group(0).strip()!r}")
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceError(f"ngspice: no value for {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(found[n])]
    if bad:
        raise SpiceError(f"ngspice: {', '.join(bad)} not finite")
    return {n: found[n] for n in names}


def run(name: str, deck: str, names: tuple[str, ...]) -> dict:
    """Runs deck (a whole deck, title first) in build/runs/NAME and returns the figures."""
    folder = ROOT / "build" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    osdi_dir = os.path.join(kits.get("ihp-sg13g2").root, "libs.tech", "ngspice", "osdi")
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{osdi_dir}/{f}'\n" for f in OSDI))
    (folder / "deck.sp").write_text(deck)
    env = {**os.environ, "PDK": "ihp-sg13g2", "HOME": str(folder)}
    try:
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT_S, env=env)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice: {name} did not finish in {TIMEOUT_S} s")
    (folder / "run.log").write_text(out.stdout + out.stderr)
    if out.returncode != 0:
        raise SpiceError(f"ngspice: {name} exited with {out.returncode}; see {folder}/run.log")
    return parse(out.stdout + out.stderr, names)
