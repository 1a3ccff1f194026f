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
TIMEOUT_S = 120          # hung-process guard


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
    return [Corner(row["name"], row["process"], row["res"], row["cap"], float(row["vdd"]),
                   float(row["temp"])) for row in data["corner"]]


def corner(name: str) -> Corner:
    for entry in corners():
        if entry.name == name:
            return entry
    raise ValueError(f"corner: no corner {name!r} in {LIMITS.name}")


def header(conditions: Corner) -> str:
    models = os.path.join(kits.get("ihp-sg13g2").root, "libs.tech", "ngspice", "models")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{conditions.process}",
        f".lib {models}/cornerRES.lib res_{conditions.res}",
        f".lib {models}/cornerCAP.lib cap_{conditions.cap}",
        f".temp {conditions.temp:g}",
        f".param vdd={conditions.vdd:g}",
        ".option seed=1",
    ])


def parse(text: str, names: tuple[str, ...]) -> dict:
    """Figures printed as 'name = number'; every name asked for must be there, finite."""
    # Raise on any error line, so that a run that cannot be read does not count as a zero.
    for line in text.splitlines():
        if re.match(r"\s*(Error|error)\b", line) or "no such vector" in line:
            raise SpiceError(f"ngspice: {line.strip()}")

    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"ngspice: cannot read {match.group(0).strip()!r}")

    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise SpiceError(f"ngspice: {', '.join(bad)} not finite")
    return {name: found[name] for name in names}


def run(name: str, deck: str, names: tuple[str, ...]) -> dict:
    """Runs deck (a whole deck, title first) in build/runs/NAME and returns the figures."""
    folder = ROOT / "build" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)

    # Load the kit's OSDI models through a .spiceinit in the run folder. PDK is set for the
    # run because the machine's own PDK variable names another kit.
    osdi_dir = os.path.join(kits.get("ihp-sg13g2").root, "libs.tech", "ngspice", "osdi")
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{osdi_dir}/{osdi}'\n" for osdi in OSDI))
    (folder / "deck.sp").write_text(deck)
    env = {**os.environ, "PDK": "ihp-sg13g2", "HOME": str(folder)}

    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, env=env)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice: {name} did not finish in {TIMEOUT_S} s")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice: {name} exited with {result.returncode}; see {folder}/run.log")
    return parse(result.stdout + result.stderr, names)
