"""Quantities with units, checked where a design is read."""

from __future__ import annotations

import re
from dataclasses import dataclass

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
DIMENSIONS = {"m": "length", "A": "current", "V": "voltage", "F": "capacitance", "s": "time", "Ohm": "resistance", "Hz": "frequency"}
UNIT_OF = {dimension: symbol for symbol, dimension in DIMENSIONS.items()}

_QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)(Ohm|Hz|m|A|V|F|s)\s*")


class UnitError(ValueError):
    """A value that is not a number in the unit its field needs."""


@dataclass(frozen=True, order=True)
class Quantity:
    si: float
    dimension: str

    def to(self, prefixed_unit: str) -> float:
        """The value in a unit such as 'um' or 'uA'."""
        match = re.fullmatch(r"([fpnumkMG]?)(Ohm|Hz|m|A|V|F|s)", prefixed_unit)
        if not match or DIMENSIONS[match[2]] != self.dimension:
            raise UnitError(f"can't express a {self.dimension} in {prefixed_unit}")
        return self.si / PREFIXES[match[1]]

    def text(self, prefix: str) -> str:
        """The value written as in a design file, for example '0.5 um'."""
        return f"{round(self.to(prefix + UNIT_OF[self.dimension]), 9):g} {prefix}{UNIT_OF[self.dimension]}"

    def spice(self) -> str:
        """The value in SPICE's own suffixes, such as 0.5u."""
        for suffix, scale in (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3)):
            if abs(self.si) < scale * 1e3:
                return f"{round(self.si / scale, 6):g}{suffix}"
        return f"{self.si:g}"


def parse(text: object, dimension: str, field: str) -> Quantity:
    """Read '0.5 um' as a length for the named field, or raise UnitError naming it."""
    if not isinstance(text, str):
        raise UnitError(f"{field}: {text!r} has no unit; write it as a string such as '1.5 u{UNIT_OF[dimension]}'")
    match = _QUANTITY.fullmatch(text)
    if not match:
        raise UnitError(f"{field}: {text!r} is not a number with a unit")
    found = DIMENSIONS[match[3]]
    if found != dimension:
        raise UnitError(f"{field}: {text!r} is a {found}, and this field takes a {dimension} ({UNIT_OF[dimension]})")
    return Quantity(float(match[1]) * PREFIXES[match[2]], dimension)


def length(text: object, field: str) -> Quantity:
    return parse(text, "length", field)


def current(text: object, field: str) -> Quantity:
    return parse(text, "current", field)
