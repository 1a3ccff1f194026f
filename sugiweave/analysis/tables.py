from __future__ import annotations

import csv
import math
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    unit: str
    low: float | None = None
    high: float | None = None
    corners: tuple = ()
    samples: int = 0
    stretch: bool = False

    def limit(self) -> str:
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low:g}")
        if self.high is not None:
            parts.append(f"<= {self.high:g}")
        return " and ".join(parts)

    def margin(self, value: float) -> float:
        """Distance inside the limit, negative when the value misses it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def judged_at(self, corner: str) -> bool:
        return not self.stretch and (not self.corners or corner in self.corners)

    def worse(self, a: float, b: float) -> bool:
        """True when a is the worse of two values."""
        return self.margin(a) < self.margin(b)


# CONFIGURATION
def load(path: Path) -> list[dict]:
    """The config's tables, its includes first."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise TableError(f"{path}: {err}") from None
    includes = config.get("include", [])
    tables = []
    for include in [includes] if isinstance(includes, str) else includes:
        tables += load(ROOT / include)
    return tables + [config]


def rows(path: Path) -> dict[str, Row]:
    found = {}
    for config in load(path):
        for spec in config.get("spec", []):
            try:
                found[spec["name"]] = Row(
                    spec["name"], spec["figure"].split(".")[0], spec.get("unit", ""),
                    spec.get("min"), spec.get("max"),
                    tuple(spec.get("corners", ())), int(spec.get("samples", 0)),
                    bool(spec.get("stretch", False)))
            except (KeyError, TypeError, ValueError) as err:
                raise TableError(f"{path}: unreadable row {spec!r}: {err}") from None
    return found


def corners(path: Path, names: list[str]) -> list[dict]:
    """The named corners, from the config or any file it includes."""
    found = {corner["name"]: corner for config in load(path) for corner in config.get("corner", [])}
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path}: no corner named {', '.join(missing)}")
    return [found[name] for name in names]


# SIGNOFF FIGURES
def values(path: Path) -> list[tuple[str, str, float]]:
    """(row, where, value) from a signoff values.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise TableError(f"{path}: {err}") from None
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise TableError(f"{path}: not a signoff values.csv")
    found = []
    for number, record in enumerate(csv.reader(lines[1:]), start=2):
        try:
            row, where, value = record[0], record[1], float(record[2])
        except (IndexError, ValueError):
            raise TableError(f"{path}:{number}: unreadable line {record!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {row} is not finite")
        found.append((row, where, value))
    return found


def fmt(value: float) -> str:
    return f"{value:.4g}"


# CROSSINGS
def crossings(names: list[str], runs: list[tuple[Path, Path, list[str]]]) -> tuple[str, list[str]]:
    """The crossings' tables from (config, values.csv, benches run) triples, and the figures
    they lack. Every row of those benches that runs without samples must have a figure at
    every crossing."""
    lines, missing = [], []
    for config, csv_path, benches in runs:
        limits = rows(config)
        corners(config, names)
        expected = [name for name, row in limits.items() if row.bench in benches and not row.samples]
        if not expected:
            raise TableError(f"{config}: no row of the benches {', '.join(benches)}")
        table = {}
        for row, where, value in values(csv_path):
            corner = where.split()[0]
            if corner in names and "sample" not in where:
                if row not in expected:
                    raise TableError(f"{csv_path}: row {row} is in no [[spec]] of the benches "
                                     f"run with {config}")
                table[row, corner] = value
        lines += [f"### {Path(config).stem}", "",
                  "| Row | Limit | Unit | " + " | ".join(names) + " | Worst | Margin |",
                  "|---|---|---|" + "---|" * len(names) + "---|---|"]
        for name in expected:
            row = limits[name]
            cells, worst = [], None
            for corner in names:
                value = table.get((name, corner))
                if value is None:
                    cells.append("none")
                    missing.append(f"{name} at {corner}")
                    continue
                judged = row.judged_at(corner)
                cells.append(fmt(value) + (" (miss)" if judged and row.margin(value) < 0 else ""))
                if judged and (worst is None or row.worse(value, worst[1])):
                    worst = (corner, value)
            if worst is None:
                why = "stretch" if row.stretch else "held at " + ", ".join(row.corners)
                tail = f"{why}, printed | |"
            else:
                tail = f"{worst[0]} | {fmt(row.margin(worst[1]))} |"
            lines.append(f"| {name} | {row.limit()} | {row.unit} | " + " | ".join(cells)
                         + f" | {tail}")
        lines.append("")
    return "\n".join(lines), missing


def corner_table(config: Path, names: list[str]) -> str:
    lines = ["| Crossing | MOS | Resistors | Capacitors | VDD (V) | Temperature (C) |",
             "|---|---|---|---|---|---|"]
    for corner in corners(config, names):
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typ')} | "
                     f"{corner.get('cap', 'typ')} | {corner['vdd']:g} | {corner['temp']:g} |")
    return "\n".join(lines)


# MISMATCH SAMPLES
def spread(config: Path, csv_path: Path) -> str:
    """Mean, sigma and worst sample of every sampled row, a line for each of its corners."""
    limits = {name: row for name, row in rows(config).items() if row.samples}
    if not limits:
        raise TableError(f"{config}: no row with samples")
    found: dict[str, dict[str, list]] = {name: {} for name in limits}
    for row, where, value in values(csv_path):
        if row in limits and " sample " in where:
            place, sample = where.split(" sample ")
            found[row].setdefault(place, []).append((sample, value))
    lines = ["| Row | Limit | Unit | Where | Samples | Mean | Sigma | Worst | Worst sample |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, row in limits.items():
        if not found[name]:
            raise TableError(f"{csv_path}: {name} has no samples")
        for place, samples in found[name].items():
            if len(samples) != row.samples:
                raise TableError(f"{csv_path}: {name} at {place} has {len(samples)} samples, "
                                 f"not {row.samples}")
            worst = samples[0]
            for sample in samples[1:]:
                if row.worse(sample[1], worst[1]):
                    worst = sample
            numbers = [value for _, value in samples]
            lines.append(f"| {name} | {row.limit()} | {row.unit} | {place} | {len(numbers)} | "
                         f"{fmt(statistics.fmean(numbers))} | {fmt(statistics.stdev(numbers))} | "
                         f"{fmt(worst[1])} | {worst[0]} |")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    try:
        if argv[:1] == ["crossings"] and len(argv) >= 7 and len(argv) % 3 == 1:
            out, run, names = Path(argv[1]), argv[2], argv[3].split(",")
            runs = [(Path(a), Path(b), c.split(",")) for a, b, c in
                    zip(argv[4::3], argv[5::3], argv[6::3])]
            text, missing = crossings(names, runs)
            out.write_text(f"# Crossings\n\nWritten by `make crossings` "
                           f"(sugiweave/analysis/tables.py) from the run of {run}. A row's "
                           f"worst crossing and margin are given only where the row holds at "
                           f"every corner.\n\n" + corner_table(runs[0][0], names) + "\n\n"
                           + text)
            for item in missing:
                print(f"tables: no figure for {item}", file=sys.stderr)
            return 1 if missing else 0
        if argv[:1] == ["spread"] and len(argv) == 3:
            print(spread(Path(argv[1]), Path(argv[2])))
            return 0
    except TableError as err:
        print(f"tables: {err}", file=sys.stderr)
        return 1
    print("usage: python3 -m sugiweave.analysis.tables crossings OUT RUN NAME,NAME... "
          "CONFIG VALUES BENCH,BENCH... [CONFIG VALUES BENCH,BENCH... ...] | "
          "spread CONFIG VALUES", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
