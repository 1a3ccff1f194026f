from __future__ import annotations

import math
import re
from dataclasses import dataclass

# Standard library only, because this module also runs inside KLayout's Python.

# PARSING HELPERS
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "": 1.0}
_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def _split(text: str, units: tuple[str, ...], field: str) -> tuple[float, str]:
    """Number and scale letter ('50kohm' gives (50.0, 'k')), the unit word optional."""
    # Case-insensitive as in SPICE, so "1F" is one femto. "meg" is tried before "m", or "1meg"
    # would read as milli.
    match = re.fullmatch(rf"\s*({_NUMBER})\s*(meg|[fpnumkg]?)\s*([a-zA-Z]*)\s*", text, re.I)
    if not match:
        raise ValueError(f"{field}: cannot read {text!r} as a number with a unit")
    number, scale, unit = match.group(1), match.group(2).lower(), match.group(3)
    if unit and unit.lower() not in units:
        raise ValueError(f"{field}: unknown unit suffix {scale + unit!r} in {text!r}")
    return float(number), scale


def _check_type(value, field: str):
    # A bare number is refused rather than guessed, because metres read as micrometres is
    # the classic factor-of-a-million bug.
    if isinstance(value, bool) or isinstance(value, (int, float)):
        raise ValueError(f"{field}: bare number {value!r} has no unit; write e.g. '0.13u' "
                         f"or (0.13, 'um')")


# LENGTH IN NANOMETRES
@dataclass(frozen=True, order=True)
class Length:
    nm: int

    def __post_init__(self):
        if not isinstance(self.nm, int) or isinstance(self.nm, bool):
            raise ValueError(f"Length.nm must be an integer count of nm, got {self.nm!r}")

    @classmethod
    def parse(cls, value, field: str = "length") -> "Length":
        if isinstance(value, Length):
            return value
        _check_type(value, field)

        # (number, unit) pair
        if isinstance(value, tuple):
            if len(value) != 2 or not isinstance(value[1], str):
                raise ValueError(f"{field}: expected (number, unit), got {value!r}")
            number, unit = value
            if isinstance(number, bool) or not isinstance(number, (int, float)):
                raise ValueError(f"{field}: {number!r} is not a number")
            scale = {"nm": 1.0, "um": 1e3, "mm": 1e6}.get(unit)
            if scale is None:
                raise ValueError(f"{field}: unknown length unit {unit!r} (nm, um or mm)")
            nm = float(number) * scale

        # text with a suffix
        elif isinstance(value, str):
            match = re.fullmatch(rf"\s*({_NUMBER})\s*(n|u|nm|um|mm)\s*", value)
            if not match:
                if re.fullmatch(rf"\s*{_NUMBER}\s*", value):
                    raise ValueError(f"{field}: {value!r} has no unit (write 0.13u or 130n)")
                if re.fullmatch(rf"\s*{_NUMBER}\s*[a-zA-Z]+\s*", value):
                    raise ValueError(f"{field}: unknown length suffix in {value!r} "
                                     f"(n, u, nm, um, mm)")
                raise ValueError(f"{field}: cannot read {value!r} as a length")
            scale = {"n": 1.0, "nm": 1.0, "u": 1e3, "um": 1e3, "mm": 1e6}[match.group(2)]
            nm = float(match.group(1)) * scale
        else:
            raise ValueError(f"{field}: cannot read {value!r} as a length")

        if not math.isfinite(nm):
            raise ValueError(f"{field}: {value!r} is not finite")
        return cls(int(round(nm)))

    def snap(self, grid_nm: int) -> "Length":
        """Nearest multiple of grid_nm, halves rounded away from zero."""
        steps = int(math.floor(abs(self.nm) / grid_nm + 0.5))
        return Length(int(math.copysign(steps * grid_nm, self.nm)) if self.nm else 0)

    @property
    def um(self) -> float:
        return self.nm / 1000.0

    @property
    def m(self) -> float:
        return self.nm * 1e-9

    def spice(self) -> str:
        """SPICE text in micrometres, exact to the nm (130 gives '0.13u')."""
        sign = "-" if self.nm < 0 else ""
        whole, frac = divmod(abs(self.nm), 1000)
        if frac == 0:
            return f"{sign}{whole}u"
        return f"{sign}{whole}." + f"{frac:03d}".rstrip("0") + "u"

    def pcell(self) -> str:
        return self.spice()

    def __str__(self) -> str:
        return self.spice()


# ELECTRICAL QUANTITIES
@dataclass(frozen=True, order=True)
class _Electrical:
    si: float               # SI base unit
    UNITS: tuple = ()
    SYMBOL: str = ""

    @classmethod
    def parse(cls, value, field: str = "value"):
        if isinstance(value, cls):
            return value
        _check_type(value, field)

        # (number, unit) pair or text
        if isinstance(value, tuple):
            if len(value) != 2 or not isinstance(value[1], str):
                raise ValueError(f"{field}: expected (number, unit), got {value!r}")
            number, unit = value
            if isinstance(number, bool) or not isinstance(number, (int, float)):
                raise ValueError(f"{field}: {number!r} is not a number")
            text = f"{number!r}{unit}"
        elif isinstance(value, str):
            text = value
        else:
            raise ValueError(f"{field}: cannot read {value!r} as {cls.__name__}")

        number, scale = _split(text, cls.UNITS, field)
        si = number * _SCALE[scale]
        if not math.isfinite(si):
            raise ValueError(f"{field}: {value!r} is not finite")
        return cls(si)

    def spice(self) -> str:
        return f"{self.si:.6g}"

    def __str__(self) -> str:
        return f"{self.si:.4g} {self.SYMBOL}"


@dataclass(frozen=True, order=True)
class Resistance(_Electrical):
    si: float
    UNITS: tuple = ("ohm", "r")
    SYMBOL: str = "ohm"


@dataclass(frozen=True, order=True)
class Capacitance(_Electrical):
    si: float
    UNITS: tuple = ("f",)
    SYMBOL: str = "F"


@dataclass(frozen=True, order=True)
class Current(_Electrical):
    si: float
    UNITS: tuple = ("a",)
    SYMBOL: str = "A"


@dataclass(frozen=True, order=True)
class Voltage(_Electrical):
    si: float
    UNITS: tuple = ("v",)
    SYMBOL: str = "V"


# INTEGER COUNTS
def count(value, field: str, minimum: int = 1) -> int:
    """A count of fingers or units, where bool and float are refused."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{field}: {value!r} is not an integer count")
    if value < minimum:
        raise ValueError(f"{field}: {value} is under the minimum {minimum}")
    return value
