"""The continuous-time comparator with hysteresis of Nonlinear Analog Circuits, section 27.1."""

from __future__ import annotations

import hashlib
import json
import re
from dataclasses import dataclass, fields, replace
from pathlib import Path

from .devices import DesignError, Mos
from .units import Quantity, UnitError, current

PORTS = ("vp", "vm", "out", "ibias", "vdd", "vss")


@dataclass(frozen=True)
class Instance:
    name: str
    device: Mos
    drain: str
    gate: str
    source: str
    body: str
    role: str


@dataclass(frozen=True)
class Bias:
    """MB0 to MB3. The pbias branch of MB2 and MB3 serves only the PMOS buffer's tail, so the NMOS form has none."""

    diode: Mos
    tail: Mos
    sink: Mos | None = None
    mirror: Mos | None = None

    polarities = {"diode": "n", "tail": "n", "sink": "n", "mirror": "p"}


@dataclass(frozen=True)
class Preamp:
    pair: Mos
    load: Mos

    polarities = {"pair": "n", "load": "p"}


@dataclass(frozen=True)
class Decision:
    diode: Mos
    cross: Mos

    polarities = {"diode": "n", "cross": "n"}

    @property
    def ratio(self) -> float:
        """r = beta_B / beta_A of equation (27.6), from the drawn sizes."""
        return (self.cross.w_um / self.cross.l_um) / (self.diode.w_um / self.diode.l_um)


# device polarities of each buffer form, named by its pair
BUFFER_FORMS = {"pmos": {"tail": "p", "pair": "p", "load": "n"}, "nmos": {"tail": "n", "pair": "n", "load": "p"}}


@dataclass(frozen=True)
class Buffer:
    """The differential-to-single-ended buffer. Its pair is PMOS, as in Figure 27.9, or NMOS, with the tail and
    the mirror load of the other polarity."""

    polarity: str
    tail: Mos
    pair: Mos
    load: Mos

    def __post_init__(self):
        if not isinstance(self.polarity, str) or self.polarity not in BUFFER_FORMS:
            raise DesignError(f"buffer.polarity: {self.polarity!r} is neither nmos nor pmos")
        for name, polarity in self.polarities.items():
            device = getattr(self, name)
            if device.polarity != polarity:
                raise DesignError(f"buffer.{name}.model: the {self.polarity.upper()} buffer's {name} must be "
                                  f"{'NMOS' if polarity == 'n' else 'PMOS'}, not {device.model}")

    @property
    def polarities(self) -> dict[str, str]:
        return BUFFER_FORMS[self.polarity]


@dataclass(frozen=True)
class Inverter:
    n: Mos
    p: Mos

    polarities = {"n": "n", "p": "p"}


# a design without the optional predriver drives out from bo through the inverter alone
OPTIONAL_STAGES = ("predriver",)


def stage_devices(stage) -> dict[str, Mos]:
    """The devices that a stage has, by name."""
    return {name: getattr(stage, name) for name in stage.polarities if getattr(stage, name) is not None}


STAGES = {"bias": Bias, "preamp": Preamp, "decision": Decision, "buffer": Buffer, "inverter": Inverter, "predriver": Inverter}


@dataclass(frozen=True)
class Comparator:
    cell: str
    generator: str
    ibias: Quantity
    bias: Bias
    preamp: Preamp
    clamp: Mos
    copies: Mos
    decision: Decision
    buffer: Buffer
    inverter: Inverter
    predriver: Inverter | None = None

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.cell):
            raise DesignError(f"cell: {self.cell!r} is not a cell name of lower-case letters, digits and _")
        if not 1e-6 <= self.ibias.si <= 100e-6:
            raise DesignError(f"ibias: {self.ibias.text('u')} lies outside 1 to 100 uA")
        if self.copies.polarity != "p":
            raise DesignError("copies.model: the current copies mirror the PMOS loads, so they must be PMOS")
        if abs(self.copies.l_um - self.preamp.load.l_um) > 1e-9:
            raise DesignError("copies.l: a copy must have the length of the load that it mirrors, preamp.load.l")
        branch = [name for name in ("sink", "mirror") if getattr(self.bias, name) is not None]
        if self.buffer.polarity == "pmos" and len(branch) < 2:
            missing = "sink" if "sink" not in branch else "mirror"
            raise DesignError(f"bias.{missing}: missing, and the PMOS buffer's tail needs the pbias branch of MB2 and MB3")
        if self.buffer.polarity == "nmos" and branch:
            raise DesignError(f"bias.{branch[0]}: the NMOS buffer's tail is mirrored from MB0, so the design has no pbias branch")

    def instances(self) -> list[Instance]:
        """Every transistor with its nets, in netlist order. The clamp's gate sits on the rail that turns it on."""
        b, p, d, o, i = self.bias, self.preamp, self.decision, self.buffer, self.inverter
        # with a predriver, out follows bo through two inversions, so the pair's gates change places
        on_bo, on_bd = ("vom", "vop") if self.predriver else ("vop", "vom")
        clamp_gate = "vss" if self.clamp.polarity == "p" else "vdd"
        clamp_body = "vdd" if self.clamp.polarity == "p" else "vss"
        bias = [Instance("MB0", b.diode, "ibias", "ibias", "vss", "vss", "bias"),
                Instance("MB1", b.tail, "tail", "ibias", "vss", "vss", "bias")]

        # either form: without a predriver the pair device on vop drives bo, and the one on vom drives the
        # mirror's diode bd, so that bo falls and out rises when vp exceeds vm
        if o.polarity == "pmos":
            bias += [Instance("MB2", b.sink, "pbias", "ibias", "vss", "vss", "bias"),
                     Instance("MB3", b.mirror, "pbias", "pbias", "vdd", "vdd", "bias")]
            buffer = [Instance("MBT", o.tail, "bt", "pbias", "vdd", "vdd", "buffer"),
                      Instance("MP1", o.pair, "bo", on_bo, "bt", "vdd", "buffer"),
                      Instance("MP2", o.pair, "bd", on_bd, "bt", "vdd", "buffer"),
                      Instance("MN1", o.load, "bo", "bd", "vss", "vss", "buffer"),
                      Instance("MN2", o.load, "bd", "bd", "vss", "vss", "buffer")]
        else:
            buffer = [Instance("MBT", o.tail, "bt", "ibias", "vss", "vss", "buffer"),
                      Instance("MN1", o.pair, "bo", on_bo, "bt", "vss", "buffer"),
                      Instance("MN2", o.pair, "bd", on_bd, "bt", "vss", "buffer"),
                      Instance("MP1", o.load, "bo", "bd", "vdd", "vdd", "buffer"),
                      Instance("MP2", o.load, "bd", "bd", "vdd", "vdd", "buffer")]
        driven = "bo"
        if self.predriver:
            buffer += [Instance("MDN", self.predriver.n, "bi", "bo", "vss", "vss", "predriver"),
                       Instance("MDP", self.predriver.p, "bi", "bo", "vdd", "vdd", "predriver")]
            driven = "bi"
        return [
            *bias,
            Instance("M1", p.pair, "dp", "vp", "tail", "vss", "preamp"),
            Instance("M2", p.pair, "dm", "vm", "tail", "vss", "preamp"),
            Instance("M3", p.load, "dp", "dp", "vdd", "vdd", "preamp"),
            Instance("M4", p.load, "dm", "dm", "vdd", "vdd", "preamp"),
            Instance("MC", self.clamp, "dp", clamp_gate, "dm", clamp_body, "clamp"),
            Instance("M3C", self.copies, "vop", "dp", "vdd", "vdd", "copies"),
            Instance("M4C", self.copies, "vom", "dm", "vdd", "vdd", "copies"),
            Instance("M5", d.diode, "vop", "vop", "vss", "vss", "decision"),
            Instance("M6", d.cross, "vop", "vom", "vss", "vss", "decision"),
            Instance("M7", d.cross, "vom", "vop", "vss", "vss", "decision"),
            Instance("M8", d.diode, "vom", "vom", "vss", "vss", "decision"),
            *buffer,
            Instance("MIN", i.n, "out", driven, "vss", "vss", "inverter"),
            Instance("MIP", i.p, "out", driven, "vdd", "vdd", "inverter"),
        ]

    def with_ratio_one(self) -> "Comparator":
        """The same comparator with r = 1 (cross-coupled pair drawn as the diodes), which has no designed hysteresis."""
        return replace(self, cell=f"{self.cell}_r1", decision=replace(self.decision, cross=replace(self.decision.diode, field="decision.cross")))

    @classmethod
    def from_record(cls, record: object) -> "Comparator":
        if not isinstance(record, dict):
            raise DesignError(f"design: expected an object, found {type(record).__name__}")
        known = {field.name for field in fields(cls)}
        unknown = set(record) - known
        if unknown:
            raise DesignError(f"{sorted(unknown)[0]}: unknown key")
        for key in sorted(known - set(OPTIONAL_STAGES)):
            if key not in record:
                raise DesignError(f"{key}: missing")
        for key in [key for key in STAGES if key in record]:
            if not isinstance(record[key], dict):
                raise DesignError(f"{key}: expected an object of devices")
        form = record["buffer"].get("polarity")
        if form is None:
            raise DesignError("buffer.polarity: missing (pmos or nmos)")
        if not isinstance(form, str) or form not in BUFFER_FORMS:
            raise DesignError(f"buffer.polarity: {form!r} is neither nmos nor pmos")
        values = {}
        for key, kind in STAGES.items():
            if key not in record:
                continue
            stage = dict(record[key])
            polarities = BUFFER_FORMS[stage.pop("polarity")] if key == "buffer" else kind.polarities
            optional = ("sink", "mirror") if key == "bias" and form == "nmos" else ()
            unknown = set(stage) - set(polarities)
            if unknown:
                raise DesignError(f"{key}.{sorted(unknown)[0]}: unknown device")
            for name in polarities:
                if name not in stage and name not in optional:
                    raise DesignError(f"{key}.{name}: missing")
            devices = {name: Mos.read(stage[name], f"{key}.{name}", polarities[name]) for name in polarities if name in stage}
            values[key] = kind(form, **devices) if key == "buffer" else kind(**devices)
        values["clamp"] = Mos.read(record["clamp"], "clamp")
        values["copies"] = Mos.read(record["copies"], "copies", "p")
        for key in ("cell", "generator"):
            if not isinstance(record[key], str):
                raise DesignError(f"{key}: expected a string")
        try:
            ibias = current(record["ibias"], "ibias")
        except UnitError as error:
            raise DesignError(str(error)) from None
        return cls(record["cell"], record["generator"], ibias, **values)

    def record(self) -> dict:
        out = {"cell": self.cell, "generator": self.generator, "ibias": self.ibias.text("u")}
        for key in ("bias", "preamp", "clamp", "copies", "decision", "buffer", "inverter", *OPTIONAL_STAGES):
            part = getattr(self, key)
            if part is None:
                continue
            out[key] = part.record() if isinstance(part, Mos) else {name: device.record() for name, device in stage_devices(part).items()}
            if key == "buffer":
                out[key] = {"polarity": part.polarity, **out[key]}
        out["derived"] = {"r": round(self.decision.ratio, 4)}
        return out

    @classmethod
    def load(cls, path: str | Path) -> "Comparator":
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise DesignError(f"{path}: can't read the design ({error.strerror})") from None
        try:
            record = json.loads(text)
        except json.JSONDecodeError as error:
            raise DesignError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
        if isinstance(record, dict):
            derived = record.pop("derived", None)
            sizing = record.pop("sizing", None)
            if sizing is not None and not isinstance(sizing, dict):
                raise DesignError(f"{path}: sizing: expected an object written by indecomp size")
            check = cls.from_record(record)
            if derived is not None and derived != {"r": round(check.decision.ratio, 4)}:
                raise DesignError(f"derived: {derived} disagrees with the sizes, which give r = {check.decision.ratio:.4f}")
            return check
        return cls.from_record(record)

    def save(self, path: str | Path) -> None:
        Path(path).write_text(json.dumps(self.record(), indent=2) + "\n")


def design_hash(path: str | Path) -> str:
    """The first 12 hex digits of the SHA-256 of a design file, by which reports and views name the design."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise DesignError(f"{path}: can't read the design ({error.strerror})") from None
