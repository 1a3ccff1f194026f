from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .dft import MeasureError, db, read_table, spectrum

# BENCH AND LIMITS
GRID_HZ = 12e6
TONES_HZ = (708e6, 720e6)
R_SOURCE = 50.0              # Rsrc in benches/lna/iip3.sp
FILES = ("iip3_1.txt", "iip3_2.txt")
COLUMNS = ("time", "v(outp,outn)", "v(src)")
MIN_MARGIN_DB = 30.0         # IM3 over the numerical floor
FLOOR_ORDER = 21             # no mixing product under this order reaches a floor bin
FLOOR_SPAN = 20              # bins either side of IM3
MIN_STEP_DB = 1.0            # between the two input levels


# TONES, PRODUCTS AND FLOOR BINS
def products_hz() -> dict[int, tuple[float, float]]:
    """Each IM3 product by its MHz, with the tone it is read against (2 f1 - f2 with f1,
    2 f2 - f1 with f2)."""
    f1, f2 = TONES_HZ
    return {round((2 * f1 - f2) / 1e6): (2 * f1 - f2, f1),
            round((2 * f2 - f1) / 1e6): (2 * f2 - f1, f2)}


def lowest_order(k: int, k1: int, k2: int, limit: int) -> int:
    """Lowest |m| + |n| with m k1 + n k2 = k, or limit where no product is of a lower order."""
    best = limit
    for m in range(-limit, limit + 1):
        for n in range(-limit, limit + 1):
            order = abs(m) + abs(n)
            if order < best and m * k1 + n * k2 == k:
                best = order
    return best


def floor_bins() -> list[int]:
    k1, k2 = (round(f / GRID_HZ) for f in TONES_HZ)
    near = {k for f, _ in products_hz().values()
            for k in range(round(f / GRID_HZ) - FLOOR_SPAN, round(f / GRID_HZ) + FLOOR_SPAN + 1)}
    return sorted(k for k in near if k > 0 and lowest_order(k, k1, k2, FLOOR_ORDER) >= FLOOR_ORDER)


# ONE INPUT LEVEL
def available_dbm(emf_peak_v: float) -> float:
    return 10 * math.log10(emf_peak_v ** 2 / (8 * R_SOURCE) / 1e-3)


@dataclass(frozen=True)
class Level:
    tone_dbm: float                # available power per tone
    im3_db: dict[int, float]       # dB re 1 V
    iip3_dbm: dict[int, float]
    margin_db: float               # weakest product over floor

    @property
    def worst_iip3_dbm(self) -> float:
        return min(self.iip3_dbm.values())


def level(time_s, out_v, emf_v) -> Level:
    period = 1 / GRID_HZ
    out = spectrum(time_s, out_v, period)
    emf = spectrum(time_s, emf_v, period)

    # tone powers must agree
    tones = [available_dbm(abs(emf.at(f))) for f in TONES_HZ]
    if abs(tones[0] - tones[1]) > 0.1:
        raise MeasureError(f"the tones differ: {tones[0]:.2f} and {tones[1]:.2f} dBm")

    # numerical floor
    floor = max(abs(out.bins[k]) for k in floor_bins())

    # IIP3 of each product
    im3_db, iip3 = {}, {}
    for name, (f_product, f_tone) in products_hz().items():
        im3_db[name] = db(out.at(f_product))
        tone_dbm = available_dbm(abs(emf.at(f_tone)))
        iip3[name] = tone_dbm + (db(out.at(f_tone)) - im3_db[name]) / 2

    margin = min(im3_db.values()) - (20 * math.log10(floor) if floor > 0 else -math.inf)
    return Level(sum(tones) / 2, im3_db, iip3, margin)


# FIGURES OF BOTH LEVELS
def figures(low: Level, high: Level) -> dict[str, float]:
    """The slope follows the product that is larger at the high level, and the spread the
    worse product at each level."""
    if high.tone_dbm - low.tone_dbm < MIN_STEP_DB:
        raise MeasureError(f"the two levels ({low.tone_dbm:.2f} and {high.tone_dbm:.2f} dBm) "
                           f"are less than {MIN_STEP_DB:g} dB apart")

    # slope of the larger product
    larger = max(high.im3_db, key=lambda name: high.im3_db[name])
    slope = (high.im3_db[larger] - low.im3_db[larger]) / (high.tone_dbm - low.tone_dbm)

    # per-level figures, then worst
    out = {"tone_l1_dbm": low.tone_dbm, "tone_l2_dbm": high.tone_dbm}
    for tag, at_level in (("l1", low), ("l2", high)):
        for name, value in at_level.iip3_dbm.items():
            out[f"iip3_{name}mhz_{tag}_dbm"] = value
        out[f"floor_margin_{tag}_db"] = at_level.margin_db
    out["im3_floor_margin_db"] = min(low.margin_db, high.margin_db)
    out["iip3_dbm"] = min(low.worst_iip3_dbm, high.worst_iip3_dbm)
    out["im3_slope"] = slope
    out["iip3_delta_db"] = abs(low.worst_iip3_dbm - high.worst_iip3_dbm)
    return out


# SIGNOFF COMMAND
def measure(folder: Path) -> dict[str, float]:
    levels = []
    for name in FILES:
        table = read_table(folder / name, COLUMNS)
        levels.append(level(table["time"], table["v(outp,outn)"], table["v(src)"]))
    low, high = sorted(levels, key=lambda at_level: at_level.tone_dbm)
    return figures(low, high)


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("iip3: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = measure(Path(folder))
    except MeasureError as err:
        print(f"iip3: {err}", file=sys.stderr)
        return 1

    # Products too near the floor give no intercept, so only the margin is printed.
    print(f"im3_floor_margin_db = {result['im3_floor_margin_db']:.6g}")
    if result["im3_floor_margin_db"] < MIN_MARGIN_DB:
        print(f"iip3: the IM3 products stand {result['im3_floor_margin_db']:.1f} dB over the "
              f"numerical floor, under {MIN_MARGIN_DB:g} dB", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name != "im3_floor_margin_db":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
