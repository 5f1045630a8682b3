"""Kit devices that a block may use, with the kit's size limits."""

from __future__ import annotations

from dataclasses import dataclass

from .units import Quantity, UnitError, length

# sg13g2_tech_mod.json of the kit: nmos_minW, nmos_minL, pmos_minW, pmos_minL
KIT = "ihp-sg13g2"
MODELS = {
    "sg13_lv_nmos": {"polarity": "n", "min_w_um": 0.15, "min_l_um": 0.13},
    "sg13_lv_pmos": {"polarity": "p", "min_w_um": 0.15, "min_l_um": 0.13},
}
MAX_L_UM = 20.0
GRID_UM = 0.01


class DesignError(ValueError):
    """A design that can't be built, with the field that is wrong."""


def _on_grid(value_um: float) -> bool:
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


@dataclass(frozen=True)
class Mos:
    """One transistor of the kit: total width w over ng fingers, each of length l."""

    model: str
    w: Quantity
    l: Quantity
    ng: int = 1
    field: str = "device"

    def __post_init__(self):
        if self.model not in MODELS:
            raise DesignError(f"{self.field}.model: {self.model!r} is not a device of {KIT}; use one of {', '.join(MODELS)}")
        limits = MODELS[self.model]
        if not isinstance(self.ng, int) or isinstance(self.ng, bool) or self.ng < 1:
            raise DesignError(f"{self.field}.ng: {self.ng!r} is not a whole number of fingers of 1 or more")
        for name, value in (("w", self.w), ("l", self.l)):
            if not isinstance(value, Quantity) or value.dimension != "length":
                raise DesignError(f"{self.field}.{name}: {value!r} is not a length")
        finger = self.w_um / self.ng
        if finger < limits["min_w_um"] - 1e-9:
            raise DesignError(f"{self.field}.w: a finger of {finger:g} um is under the kit minimum of {limits['min_w_um']} um for {self.model}")
        if self.l_um < limits["min_l_um"] - 1e-9:
            raise DesignError(f"{self.field}.l: {self.l_um:g} um is under the kit minimum of {limits['min_l_um']} um for {self.model}")
        if self.l_um > MAX_L_UM:
            raise DesignError(f"{self.field}.l: {self.l_um:g} um is over the {MAX_L_UM} um that this tool draws")
        if not _on_grid(finger) or not _on_grid(self.l_um):
            raise DesignError(f"{self.field}: finger width {finger:g} um and length {self.l_um:g} um must lie on the {GRID_UM} um grid")

    @property
    def w_um(self) -> float:
        return self.w.to("um")

    @property
    def l_um(self) -> float:
        return self.l.to("um")

    @property
    def polarity(self) -> str:
        return MODELS[self.model]["polarity"]

    @property
    def gate_area_um2(self) -> float:
        return self.w_um * self.l_um

    @classmethod
    def read(cls, record: object, field: str, polarity: str | None = None) -> "Mos":
        if not isinstance(record, dict):
            raise DesignError(f"{field}: expected a device record with model, w, l and ng, found {type(record).__name__}")
        unknown = set(record) - {"model", "w", "l", "ng"}
        if unknown:
            raise DesignError(f"{field}: unknown key {sorted(unknown)[0]!r}")
        for key in ("model", "w", "l"):
            if key not in record:
                raise DesignError(f"{field}.{key}: missing")
        try:
            w, l = length(record["w"], f"{field}.w"), length(record["l"], f"{field}.l")
        except UnitError as error:
            raise DesignError(str(error)) from None
        device = cls(record["model"], w, l, record.get("ng", 1), field)
        if polarity and device.polarity != polarity:
            raise DesignError(f"{field}.model: this device must be {'NMOS' if polarity == 'n' else 'PMOS'}, not {device.model}")
        return device

    def record(self) -> dict:
        return {"model": self.model, "w": self.w.text("u"), "l": self.l.text("u"), "ng": self.ng}
