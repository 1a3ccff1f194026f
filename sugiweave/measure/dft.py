from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPACING_TOLERANCE = 1e-3     # fraction of one time step


class MeasureError(RuntimeError):
    pass


def read_table(path: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) whose header names
    exactly `names`, in order. A complex ac vector is written as two columns under one name
    and is returned as one complex column."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")

    # rows of numbers
    header = lines[0].split()
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} holds {len(fields)} values, the header "
                               f"names {len(header)}")
        try:
            values.append([float(v) for v in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers") from None
    rows = np.array(values)
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value that is not finite")

    # columns by name
    columns: dict[str, np.ndarray] = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            columns[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            columns[name] = rows[:, column]
            column += 1
    if tuple(columns) != names:
        raise MeasureError(f"{path}: columns {' '.join(columns)}, expected {' '.join(names)}")
    return columns


@dataclass(frozen=True)
class Spectrum:
    """Phasors of one window of a periodic waveform, bin k at k / period."""
    period_s: float
    bins: np.ndarray

    def at(self, f_hz: float) -> complex:
        k = f_hz * self.period_s
        if abs(k - round(k)) > 1e-6 or not 0 < round(k) < len(self.bins):
            raise MeasureError(f"{f_hz / 1e6:g} MHz is not a bin of a {self.period_s * 1e9:g} ns window")
        return complex(self.bins[round(k)])


def spectrum(time_s: np.ndarray, values: np.ndarray, period_s: float) -> Spectrum:
    """The first whole period of an evenly sampled waveform, as peak-amplitude phasors."""
    if len(time_s) < 3:
        raise MeasureError("fewer than three samples")

    # evenly spaced samples
    steps = np.diff(time_s)
    step = float((time_s[-1] - time_s[0]) / (len(time_s) - 1))
    if step <= 0 or np.max(np.abs(steps - step)) > SPACING_TOLERANCE * step:
        raise MeasureError("samples are not evenly spaced (linearize the transient first)")
    count = round(period_s / step)
    if abs(count * step - period_s) > SPACING_TOLERANCE * step:
        raise MeasureError(f"a step of {step * 1e12:g} ps does not divide the "
                           f"{period_s * 1e9:g} ns window")
    if len(values) < count:
        raise MeasureError(f"{len(values)} samples cover less than the {period_s * 1e9:g} ns "
                           f"window ({count} needed)")

    bins = np.fft.rfft(values[:count]) * 2 / count
    return Spectrum(period_s, bins)


def db(value: complex) -> float:
    magnitude = abs(value)
    if magnitude == 0:
        raise MeasureError("a phasor of zero has no level")
    return 20 * math.log10(magnitude)
