"""Checked units for cell parameters.

Lengths are integer nanometres; the electrical quantities hold SI floats. Every value comes
from a string with a unit ("0.13u", "130n", "50k", "1.2pF") or a (number, unit) pair
((0.13, "um")). A bare number raises: a length in metres read as micrometres is the classic
factor-of-a-million bug, so nothing is guessed. Errors name the parameter (the field).
Standard library only: this module runs in python3 and inside KLayout's Python.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

# SPICE scale suffixes, lower case; "meg" before "m" in the pattern below.
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "": 1.0}
_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def _split(text: str, units: tuple[str, ...], field: str) -> tuple[float, str]:
    """'50kohm' -> (50.0, 'k'); the unit word is optional, the scale letter is not guessed."""
    # case-insensitive as in SPICE: "1F" is one femto, "1.2pF" is pico and farad
    m = re.fullmatch(rf"\s*({_NUMBER})\s*(meg|[fpnumkg]?)\s*([a-zA-Z]*)\s*", text, re.I)
    if not m:
        raise ValueError(f"{field}: cannot read {text!r} as a number with a unit")
    number, scale, unit = m.group(1), m.group(2).lower(), m.group(3)
    if unit and unit.lower() not in units:
        # "1.2mF" parses as milli + F; "3x" has an unknown unit word
        raise ValueError(f"{field}: unknown unit suffix {scale + unit!r} in {text!r}")
    return float(number), scale


def _check_type(value, field: str):
    if isinstance(value, bool) or isinstance(value, (int, float)):
        raise ValueError(f"{field}: bare number {value!r} has no unit; write e.g. '0.13u' "
                         f"or (0.13, 'um')")


@dataclass(frozen=True, order=True)
class Length:
    """A length in integer nanometres."""
    nm: int

    def __post_init__(self):
        if not isinstance(self.nm, int) or isinstance(self.nm, bool):
            raise ValueError(f"Length.nm must be an integer count of nm, got {self.nm!r}")

    @classmethod
    def parse(cls, value, field: str = "length") -> "Length":
        if isinstance(value, Length):
            return value
        _check_type(value, field)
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
        elif isinstance(value, str):
            m = re.fullmatch(rf"\s*({_NUMBER})\s*(n|u|nm|um|mm)\s*", value)
            if not m:
                if re.fullmatch(rf"\s*{_NUMBER}\s*", value):
                    raise ValueError(f"{field}: {value!r} has no unit (write 0.13u or 130n)")
                if re.fullmatch(rf"\s*{_NUMBER}\s*[a-zA-Z]+\s*", value):
                    raise ValueError(f"{field}: unknown length suffix in {value!r} "
                                     f"(n, u, nm, um, mm)")
                raise ValueError(f"{field}: cannot read {value!r} as a length")
            scale = {"n": 1.0, "nm": 1.0, "u": 1e3, "um": 1e3, "mm": 1e6}[m.group(2)]
            nm = float(m.group(1)) * scale
        else:
            raise ValueError(f"{field}: cannot read {value!r} as a length")
        if not math.isfinite(nm):
            raise ValueError(f"{field}: {value!r} is not finite")
        return cls(int(round(nm)))

    def snap(self, grid_nm: int) -> "Length":
        """Nearest multiple of grid_nm (halves round away from zero)."""
        q = abs(self.nm) / grid_nm
        n = int(math.floor(q + 0.5))
        return Length(int(math.copysign(n * grid_nm, self.nm)) if self.nm else 0)

    @property
    def um(self) -> float:
        return self.nm / 1000.0

    @property
    def m(self) -> float:
        return self.nm * 1e-9

    def spice(self) -> str:
        """SPICE text in micrometres, exact to the nm: 130 -> '0.13u'."""
        sign = "-" if self.nm < 0 else ""
        whole, frac = divmod(abs(self.nm), 1000)
        if frac == 0:
            return f"{sign}{whole}u"
        return f"{sign}{whole}." + f"{frac:03d}".rstrip("0") + "u"

    def pcell(self) -> str:
        """The string form that SG13_dev PCells take ('2u')."""
        return self.spice()

    def __str__(self) -> str:
        return self.spice()


@dataclass(frozen=True, order=True)
class _Electrical:
    """A value in SI base units (ohm, F, A, V)."""
    si: float
    UNITS: tuple = ()
    SYMBOL: str = ""

    @classmethod
    def parse(cls, value, field: str = "value"):
        if isinstance(value, cls):
            return value
        _check_type(value, field)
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


def count(value, field: str, minimum: int = 1) -> int:
    """A count (fingers, units): an int not under minimum; bool and float refused."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{field}: {value!r} is not an integer count")
    if value < minimum:
        raise ValueError(f"{field}: {value} is under the minimum {minimum}")
    return value
