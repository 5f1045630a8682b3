"""Global search of every size of the comparator, each candidate judged on its own layout and extraction."""

from __future__ import annotations

import hashlib
import json
import math
import os
import resource
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import gmid, spice
from .comparator import Buffer, Comparator, Inverter
from .devices import DesignError, Mos
from .hysteresis import ModelError
from .netlist import subcircuit, write_atomic
from .sizing import (NMOS, PMOS, SizingError, buffer_tail_current, fit_ratio, kit_mismatch, load_kits, mos, offset_sigma, on_grid,
                     with_cross)

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
VREFS = (0.5, 0.65, 0.85)

# the constraints, with the plan's margins (the specification's hysteresis row is 6 to 16 mV, supply 150 uA)
VSPH_MV = (7.0, 15.0)
SUPPLY_UA = 147.0
HEADROOM_MARGIN_MV = 2.0
UPPER_TRIP_MV = 20.0
AREA_UM2 = 4000.0
OFFSET_AIM_MV = 8.1
# the search penalises an offset model over MODEL_LIMIT_MV, and runs nothing for a candidate more than 2 mV over
# it. The pooled runs then go to the points of the front whose model is nearest the aim and at most POOL_CAP_MV, because the
# model read 10.76 mV on the NMOS-buffer point against 11.11 mV pooled over three seeds of 40 samples on its
# extracted netlist (-3 %), and -17 to +30 % on seven points of the study Global sizing search of the comparator
MODEL_LIMIT_MV = 9.5
POOL_CAP_MV = 9.0

# penalties in ns for each unit past a constraint, so that the search can find its way back to the feasible sizes.
# A first run with 0.02 ns/mV on the headroom and 0.2 ns/uA on the supply found no feasible point in 72
# evaluations: its best points gave up 40 to 90 mV of headroom for 1 to 2 ns of delay
WEIGHTS = {"vsph": 1.0, "supply": 0.5, "headroom": 0.1, "upper_trip": 1.0, "area": 0.002, "offset": 2.0}
MISSING_NS = 5.0
# no delay is run for a candidate whose penalty alone is above SKIP_NS; such a candidate scores SKIPPED_NS + penalty
SKIP_NS = 4.0
SKIPPED_NS = 10.0
FAILED_NS = 50.0

# the delay cases of the objective: every vref at ss_85c and the two crossings that are worse than any corner
DELAY_CASES = (("ss_85c", 0.5), ("ss_85c", 0.65), ("ss_85c", 0.85), ("fs_85c", 0.85), ("sf_85c", 0.5))
HEADROOM_CORNERS = ("tt_0c", "tt_85c", "ss_0c", "ss_85c", "ff_0c", "ff_85c", "sf_0c", "sf_85c", "fs_0c", "fs_85c")
SIGNOFF_CORNERS = ("tt_0c", "tt_85c", "ss_0c", "ss_85c", "ff_0c", "ff_85c")
# the cross width is fitted on the trip runs where V_SPH is least
PROBES = (("ff_85c", 0.5), ("ff_85c", 0.65), ("ff_85c", 0.85))
FIT_STEPS = 3

TAIL_FINGER_UM = 4.0
BUFFER_TAIL_L_UM = 1.0
TAIL_PASSES = 4
# the widest finger of the gm/ID tables
PAIR_FINGER_MAX_UM = 5.0
OFFSET_SAMPLES = 40


class SearchError(RuntimeError):
    """A search that can't go on, with what is missing or wrong."""


@dataclass(frozen=True)
class Variable:
    """One size of the search: a range, or a list of choices that the search picks by index."""

    name: str
    low: float
    high: float
    choices: tuple = ()

    @property
    def bounds(self) -> tuple[float, float]:
        return (0, len(self.choices) - 1) if self.choices else (self.low, self.high)

    def value(self, x: float):
        if self.choices:
            return self.choices[int(min(max(round(x), 0), len(self.choices) - 1))]
        # the evolution scales each vector to the unit cube and back, which leaves 0.9999999999999999 for 1
        return round(float(min(max(x, self.low), self.high)), 6)

    def position(self, value) -> float:
        if self.choices:
            return float(min(range(len(self.choices)), key=lambda index: abs(self.choices[index] - value)
                             if not isinstance(value, str) else self.choices[index] != value))
        return float(min(max(value, self.low), self.high))


LENGTHS_PAIR = (0.2, 0.3, 0.4, 0.45, 0.5, 0.6)
LENGTHS_LOAD = (0.13, 0.2, 0.3, 0.4, 0.5)
LENGTHS_DECISION = (0.2, 0.3, 0.4, 0.45, 0.5, 0.6, 0.75, 1.0)

SPACE = (
    Variable("polarity", 0, 0, ("pmos", "nmos")),
    Variable("bias_w", 0, 0, (8.0, 12.0, 16.0, 24.0)),
    Variable("i_ss_ua", 34.0, 52.0),
    Variable("pair_w", 20.0, 64.0),
    Variable("pair_l", 0, 0, LENGTHS_PAIR),
    Variable("pair_finger", 2.0, 5.0),
    Variable("load_w", 2.0, 16.0),
    Variable("load_l", 0, 0, LENGTHS_LOAD),
    Variable("k", 1.0, 1.6),
    Variable("clamp_w", 0.3, 2.0),
    Variable("clamp_l", 0, 0, (0.3, 0.5, 0.75, 1.0)),
    Variable("diode_finger", 0.15, 0.8),
    Variable("diode_l", 0, 0, LENGTHS_DECISION),
    Variable("diode_ng", 0, 0, (1, 2)),
    Variable("buffer_tail_ua", 8.0, 24.0),
    Variable("buffer_pair_w", 0.5, 3.0),
    Variable("buffer_pair_l", 0, 0, (0.13, 0.2, 0.3)),
    Variable("buffer_load_w", 0.5, 3.0),
    Variable("buffer_load_l", 0, 0, (0.3, 0.5, 1.0)),
    Variable("inverter_n_w", 0.5, 3.0),
    Variable("inverter_p_w", 1.0, 4.0),
    Variable("predriver_n_w", 0.15, 1.0),
    Variable("predriver_p_w", 0.15, 1.5),
)
NAMES = tuple(variable.name for variable in SPACE)


def fingers(total_um: float, finger_um: float) -> int:
    return max(1, math.ceil(total_um / finger_um - 1e-9))


def pbias_branch(template: Comparator) -> tuple[Mos, Mos]:
    """MB2 and MB3 of the template, or the first cut's 2/2 and 4/1 um where the template has no pbias branch."""
    if template.bias.sink is None:
        return mos(NMOS, 2.0, 2.0, 1, "bias.sink"), mos(PMOS, 4.0, 1.0, 1, "bias.mirror")
    return template.bias.sink, template.bias.mirror


def tail_device(model: str, w_um: float, l_um: float, ng: int | None = None) -> Mos:
    ng = ng or fingers(w_um, TAIL_FINGER_UM)
    return mos(model, on_grid(w_um, ng), l_um, ng, "buffer.tail")


def with_tail_current(design: Comparator, current_ua: float, kits: dict) -> Comparator:
    """The design with the buffer's tail drawn to carry current_ua at the typical corners within 1 %, by the model
    of sizing.buffer_tail_current, from the width of the ideal mirror ratio. The fingers stay those of the ideal
    width, so that a design and its vector agree, unless a finger would pass the widest of the tables."""
    for _ in range(TAIL_PASSES):
        carried = buffer_tail_current(design, kits) * 1e6
        if abs(carried / current_ua - 1) <= 0.01:
            return design
        tail = design.buffer.tail
        width = tail.w_um * current_ua / carried
        wider = tail_device(tail.model, width, tail.l_um, tail.ng if width / tail.ng <= PAIR_FINGER_MAX_UM else None)
        design = replace(design, buffer=replace(design.buffer, tail=wider))
    raise SizingError(f"buffer.tail: {design.buffer.tail.w_um:g} um carries {carried:.2f} uA where {current_ua:.2f} uA "
                      f"is asked, and its current does not follow its width, so its drain is too near its source")


def decode(x, template: Comparator, kits: dict) -> Comparator:
    """The design of a vector, with the cross-coupled pair drawn as the diodes until it is fitted. ibias, the length
    of MB0 and the pbias branch of the PMOS buffer are the template's. buffer_tail_ua is the tail's current at the
    typical corners, by the model of the tables in kits. The output always has a predriver."""
    if len(x) != len(SPACE):
        raise SearchError(f"a vector of {len(x)} sizes, where the search has {len(SPACE)}")
    v = {variable.name: variable.value(value) for variable, value in zip(SPACE, x)}
    # MB0 keeps its length and 4 um fingers; its width sets the saturation voltage of every mirror from ibias
    bias_ng = fingers(v["bias_w"], TAIL_FINGER_UM)
    reference = mos(NMOS, on_grid(v["bias_w"], bias_ng), template.bias.diode.l_um, bias_ng, "bias.diode")
    ibias_ua = template.ibias.si * 1e6

    tail_w = reference.w_um * v["i_ss_ua"] / ibias_ua
    tail_ng = fingers(tail_w, TAIL_FINGER_UM)
    tail = mos(NMOS, on_grid(tail_w, tail_ng), reference.l_um, tail_ng, "bias.tail")
    units = max(1, round(v["pair_w"] / (4 * v["pair_finger"])), math.ceil(v["pair_w"] / (4 * PAIR_FINGER_MAX_UM) - 1e-9))
    pair = mos(NMOS, on_grid(v["pair_w"], 4 * units), v["pair_l"], 4 * units, "preamp.pair")
    load_ng = fingers(v["load_w"], 2.5)
    load = mos(PMOS, on_grid(v["load_w"], load_ng), v["load_l"], load_ng, "preamp.load")
    copies_w = v["load_w"] * v["k"]
    copies_ng = fingers(copies_w, 2.6)
    copies = mos(PMOS, on_grid(copies_w, copies_ng), v["load_l"], copies_ng, "copies")
    clamp = mos(PMOS, on_grid(v["clamp_w"], 1), v["clamp_l"], 1, "clamp")
    ng = v["diode_ng"]
    diode = mos(NMOS, on_grid(v["diode_finger"] * ng, ng), v["diode_l"], ng, "decision.diode")

    polarity = v["polarity"]
    pair_ng = 2 if v["buffer_pair_w"] >= 1.0 else 1
    load_ng = 1 if v["buffer_load_w"] <= 2.0 else 2
    # the tail first at the ideal ratio of its mirror, then at the current of the model
    if polarity == "pmos":
        sink, mirror = pbias_branch(template)
        pbias_ua = ibias_ua * (sink.w_um / sink.l_um) / (reference.w_um / reference.l_um)
        ideal = BUFFER_TAIL_L_UM * (mirror.w_um / mirror.l_um) * v["buffer_tail_ua"] / pbias_ua
        buffer_tail = tail_device(PMOS, ideal, BUFFER_TAIL_L_UM)
        buffer_pair = mos(PMOS, on_grid(v["buffer_pair_w"], pair_ng), v["buffer_pair_l"], pair_ng, "buffer.pair")
        buffer_load = mos(NMOS, on_grid(v["buffer_load_w"], load_ng), v["buffer_load_l"], load_ng, "buffer.load")
        bias = replace(template.bias, diode=reference, tail=tail, sink=sink, mirror=mirror)
    else:
        buffer_tail = tail_device(NMOS, reference.w_um * v["buffer_tail_ua"] / ibias_ua, reference.l_um)
        buffer_pair = mos(NMOS, on_grid(v["buffer_pair_w"], pair_ng), v["buffer_pair_l"], pair_ng, "buffer.pair")
        buffer_load = mos(PMOS, on_grid(v["buffer_load_w"], load_ng), v["buffer_load_l"], load_ng, "buffer.load")
        bias = replace(template.bias, diode=reference, tail=tail, sink=None, mirror=None)
    buffer = Buffer(polarity, buffer_tail, buffer_pair, buffer_load)
    n_ng = 1 if v["inverter_n_w"] <= 2.0 else 2
    p_ng = 1 if v["inverter_p_w"] <= 2.0 else 2
    inverter = replace(template.inverter, n=mos(NMOS, on_grid(v["inverter_n_w"], n_ng), 0.13, n_ng, "inverter.n"),
                       p=mos(PMOS, on_grid(v["inverter_p_w"], p_ng), 0.13, p_ng, "inverter.p"))
    predriver = Inverter(mos(NMOS, on_grid(v["predriver_n_w"], 1), 0.13, 1, "predriver.n"),
                         mos(PMOS, on_grid(v["predriver_p_w"], 1), 0.13, 1, "predriver.p"))
    design = replace(template, bias=bias, preamp=replace(template.preamp, pair=pair, load=load), copies=copies, clamp=clamp,
                     decision=replace(template.decision, diode=diode, cross=replace(diode, field="decision.cross")),
                     buffer=buffer, inverter=inverter, predriver=predriver)
    return with_tail_current(design, v["buffer_tail_ua"], kits)


def encode(design: Comparator, kits: dict) -> np.ndarray:
    """The vector nearest to a design, for starting the search from designs that exist. A design without a
    predriver starts with the least predriver of the space."""
    ibias_ua = design.ibias.si * 1e6
    predriver = design.predriver
    least = {variable.name: variable.low for variable in SPACE}
    pair = design.preamp.pair
    values = {
        "polarity": design.buffer.polarity, "bias_w": design.bias.diode.w_um,
        "i_ss_ua": design.bias.tail.w_um / design.bias.diode.w_um * ibias_ua,
        "pair_w": pair.w_um, "pair_l": pair.l_um, "pair_finger": pair.w_um / pair.ng,
        "load_w": design.preamp.load.w_um, "load_l": design.preamp.load.l_um,
        "k": design.copies.w_um / design.preamp.load.w_um,
        "clamp_w": design.clamp.w_um, "clamp_l": design.clamp.l_um,
        "diode_finger": design.decision.diode.w_um / design.decision.diode.ng, "diode_l": design.decision.diode.l_um,
        "diode_ng": design.decision.diode.ng,
        "buffer_tail_ua": buffer_tail_current(design, kits) * 1e6,
        "buffer_pair_w": design.buffer.pair.w_um, "buffer_pair_l": design.buffer.pair.l_um,
        "buffer_load_w": design.buffer.load.w_um, "buffer_load_l": design.buffer.load.l_um,
        "inverter_n_w": design.inverter.n.w_um, "inverter_p_w": design.inverter.p.w_um,
        "predriver_n_w": predriver.n.w_um if predriver else least["predriver_n_w"],
        "predriver_p_w": predriver.p.w_um if predriver else least["predriver_p_w"],
    }
    return np.array([variable.position(values[variable.name]) for variable in SPACE])


# the extracted netlist with its resistors shorted and the pieces of each net merged

def lumped(text: str) -> str:
    """Magic names the pieces of a net NET__SUFFIX. Each resistor is dropped, each piece becomes its net, and a
    capacitor whose two ends fall on one net is dropped. Devices keep their fingers, sizes and junction areas."""
    out, devices = [], 0
    for number, line in enumerate(text.split("\n"), 1):
        head = line[:1].lower()
        parts = line.split()
        if head == "r":
            continue
        if head == "x":
            if len(parts) < 6 or "=" in "".join(parts[1:6]):
                raise SearchError(f"extracted netlist, line {number}: a device without four nets and a model: {line!r}")
            out.append(" ".join([parts[0], *(part.split("__")[0] for part in parts[1:5]), *parts[5:]]))
            devices += 1
        elif head == "c":
            if len(parts) != 4:
                raise SearchError(f"extracted netlist, line {number}: a capacitor that is not C NET NET VALUE: {line!r}")
            a, b = (part.split("__")[0] for part in parts[1:3])
            if a != b:
                out.append(" ".join([parts[0], a, b, parts[3]]))
        elif head in ("", "*", ".", "+"):
            if head == "+":
                raise SearchError(f"extracted netlist, line {number}: a continued line, which this reader does not merge")
            out.append(line)
        else:
            raise SearchError(f"extracted netlist, line {number}: an element that is neither a device, a resistor nor a capacitor: {line!r}")
    if not devices:
        raise SearchError("extracted netlist: no device")
    return "\n".join(out)


# the figures of one candidate and its score

@dataclass
class Figures:
    """What the evaluator measured of one candidate. A figure that is None was not measured."""

    vsph_mv: dict | None = None
    supply_ua: float | None = None
    headroom_mv: dict | None = None
    upper_trip_mv: float | None = None
    offset_model_mv: float | None = None
    area_um2: float | None = None
    delay_ns: dict | None = None


def shortfalls(figures: Figures) -> dict[str, float]:
    """How far past each constraint the candidate lies, in the constraint's unit; a figure not measured counts as
    missing (math.inf). Area and offset are left out when not measured, because they are judged after the others."""
    short = {}
    if figures.vsph_mv is None or any(value is None for value in figures.vsph_mv.values()):
        short["vsph"] = math.inf
    else:
        values = list(figures.vsph_mv.values())
        below, above = VSPH_MV[0] - min(values), max(values) - VSPH_MV[1]
        if max(below, above) > 0:
            short["vsph"] = max(below, above)
    if figures.supply_ua is None:
        short["supply"] = math.inf
    elif figures.supply_ua > SUPPLY_UA:
        short["supply"] = figures.supply_ua - SUPPLY_UA
    if figures.headroom_mv is None or any(value is None for value in figures.headroom_mv.values()):
        short["headroom"] = math.inf
    else:
        worst = sum(max(HEADROOM_MARGIN_MV - value, 0.0) for value in figures.headroom_mv.values())
        if worst > 0:
            short["headroom"] = worst
    if figures.upper_trip_mv is None:
        short["upper_trip"] = math.inf
    elif figures.upper_trip_mv >= UPPER_TRIP_MV:
        short["upper_trip"] = figures.upper_trip_mv - UPPER_TRIP_MV
    if figures.area_um2 is not None and figures.area_um2 > AREA_UM2:
        short["area"] = figures.area_um2 - AREA_UM2
    return short


def penalty(short: dict[str, float]) -> float:
    return sum(MISSING_NS if math.isinf(value) else WEIGHTS[name] * value for name, value in short.items())


def worst_delay(delays: dict | None) -> float | None:
    """The worst delay of the cases, or None when any case lacks an edge."""
    if not delays:
        return None
    values = [value for pair in delays.values() for value in pair]
    return None if any(value is None for value in values) or len(values) != 2 * len(DELAY_CASES) else max(values)


def objective(figures: Figures, offset_limit_mv: float) -> float:
    """The worst delay plus the penalties; without delays, SKIPPED_NS plus the penalties."""
    short = shortfalls(figures)
    if figures.offset_model_mv is not None and figures.offset_model_mv > offset_limit_mv:
        short["offset"] = figures.offset_model_mv - offset_limit_mv
    worst = worst_delay(figures.delay_ns)
    return (SKIPPED_NS if worst is None else worst) + penalty(short)


def feasible(record: dict) -> bool:
    """A candidate with every delay and every constraint met."""
    figures = Figures(**{key: value for key, value in record["figures"].items() if key in Figures.__dataclass_fields__})
    return worst_delay(figures.delay_ns) is not None and figures.area_um2 is not None and not shortfalls(figures)


def choose(records: list[dict], offset_key: str = "offset_model_mv", limit_mv: float = OFFSET_AIM_MV) -> dict:
    """The feasible candidate of least worst delay whose offset figure is within the limit; among equal delays,
    the one of less offset, then the earlier."""
    usable = [record for record in records if feasible(record) and record["figures"].get(offset_key) is not None
              and record["figures"][offset_key] <= limit_mv]
    if not usable:
        raise SearchError(f"no candidate meets every constraint with {offset_key} within {limit_mv:g} mV")
    return min(usable, key=lambda record: (worst_delay(record["figures"]["delay_ns"]), record["figures"][offset_key],
                                          record["index"]))


def front(records: list[dict], offset_key: str = "offset_model_mv") -> list[dict]:
    """The feasible candidates that no other beats on both worst delay and offset, by rising offset."""
    usable = sorted((record for record in records if feasible(record) and record["figures"].get(offset_key) is not None),
                    key=lambda record: (record["figures"][offset_key], worst_delay(record["figures"]["delay_ns"]), record["index"]))
    kept, best = [], math.inf
    for record in usable:
        delay = worst_delay(record["figures"]["delay_ns"])
        if delay < best:
            kept.append(record)
            best = delay
    return kept


# the evaluator

def cpu_seconds() -> float:
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def point_name(x) -> str:
    return hashlib.sha1(np.asarray(x, dtype=float).round(9).tobytes()).hexdigest()[:12]


class Evaluator:
    """Everything one worker needs to judge a candidate. Each worker process builds one."""

    def __init__(self, limits: Path, crossings: Path, tables: Path, template: Path, work: Path,
                 offset_limit_mv: float = MODEL_LIMIT_MV):
        self.limits, self.crossings, self.tables = Path(limits), Path(crossings), Path(tables)
        self.template_path, self.work = Path(template), Path(work)
        self.offset_limit_mv = offset_limit_mv
        self._kits = None

    def setup(self):
        if self._kits is None:
            for path, what in ((self.limits, "limits file"), (self.crossings, "crossings configuration")):
                if not path.is_file():
                    raise SearchError(f"the {what} {path} is missing")
            if not self.tables.is_dir():
                raise SearchError(f"the gm/ID table folder {self.tables} is missing; build it with indecomp gmid")
            self.template = Comparator.load(self.template_path)
            self.corners = spice.corners(self.limits) | spice.corners(self.crossings)
            for name in (*HEADROOM_CORNERS, *(case[0] for case in DELAY_CASES)):
                if name not in self.corners:
                    raise SearchError(f"corner {name} is in neither {self.limits} nor {self.crossings}")
            self._kits = load_kits(self.limits, self.tables)
            self.mismatch = kit_mismatch()
        return self

    @property
    def kits(self):
        return self.setup()._kits

    def corner(self, name: str, vref: float | None = None) -> spice.Corner:
        corner = self.corners[name]
        return corner if vref is None else corner.changed(vref=vref)

    def offset_model(self, design: Comparator) -> float:
        return 3 * max(offset_sigma(design, self.kits[name], self.mismatch)["total"] for name in ("tt_0c", "tt_85c"))

    def trip(self, cell: Path, folder: Path, name: str, vref: float) -> float | None:
        run = spice.run(BENCHES / "trip.sp", folder / f"trip_{name}_{vref:g}", self.corner(name, vref), [cell])
        return run.values.get("hysteresis_mv")

    def fit_cross(self, design: Comparator, folder: Path, first: Comparator) -> tuple[Comparator, dict]:
        """The narrowest cross-coupled finger whose least V_SPH on the probe runs reaches VSPH_MV[0]: the model
        gives the first width, and the runs correct the model's scale up to FIT_STEPS times."""
        aim = VSPH_MV[0] + 0.4
        scale, tried = 1.0, {}
        for step in range(FIT_STEPS):
            fitted = first if step == 0 else fit_ratio(design, self.kits, aim * scale)
            finger = round(fitted.decision.cross.w_um / fitted.decision.cross.ng * 100)
            if finger in tried:
                break
            cell = folder / "schematic" / "comparator.spice"
            write_atomic(cell, subcircuit(fitted, "indecomp size search"))
            values = [self.trip(cell, folder, name, vref) for name, vref in PROBES]
            least = None if None in values else min(values)
            tried[finger] = least
            if least is None or VSPH_MV[0] <= least <= VSPH_MV[0] + 0.8:
                break
            scale *= aim / least
        good = [finger for finger, least in tried.items() if least is not None and least >= VSPH_MV[0]]
        finger = min(good) if good else max(tried)
        return with_cross(design, finger), {str(key): value for key, value in tried.items()}

    def headroom(self, design: Comparator, cell: Path, folder: Path) -> dict:
        """The least margin of each group over its cases: the input pair at vref 0.85 V and the preamp tail at
        vref 0.5 V at tt, ss, ff, sf and fs, the copies and the buffer tail at every sign-off corner and vref."""
        deck = BENCHES / ("headroom_vrefs.sp" if design.buffer.polarity == "pmos" else "headroom_vrefs_nmos_buffer.sp")
        runs = {name: spice.run(deck, folder / f"headroom_{name}", self.corner(name), [cell]).values for name in HEADROOM_CORNERS}
        return headroom_groups(runs)

    def sweeps(self, cell: Path, folder: Path) -> tuple[dict, float | None]:
        """V_SPH at every sign-off corner and vref, and the largest static current of the same supply runs with out
        high or low, which holds the currents inside the hysteresis window and at both rest levels."""
        vsph, currents = {}, []
        for name in SIGNOFF_CORNERS:
            for vref in VREFS:
                run = spice.run(BENCHES / "supply.sp", folder / f"supply_{name}_{vref:g}", self.corner(name, vref), [cell])
                vsph[f"{name} {vref:g}"] = run.values.get("hysteresis_mv")
                currents += [run.values.get("idd_out_high_ua"), run.values.get("idd_out_low_ua")]
        return vsph, None if None in currents else max(currents)

    def extract(self, design: Comparator, folder: Path) -> tuple[Path, float]:
        """Lay the candidate out, extract it, and return the extracted netlist and the area of the cell."""
        from .cli import build_layout
        design_path, gds = folder / "design.json", folder / "layout" / "comparator.gds"
        write_atomic(design_path, json.dumps(design.record(), indent=2) + "\n")
        build_layout(design_path, gds)
        area = gds_area(gds)
        config = folder / "extract.toml"
        write_atomic(config, "\n".join([f'include = "{self.limits.resolve()}"', "[[cell]]", 'name = "comparator"',
                                        f'layout = "{gds.resolve()}"',
                                        f'schematic = "{(folder / "schematic" / "comparator.spice").resolve()}"',
                                        'ports = "vp vm out ibias vdd vss"', 'parasitics = "rc"', ""]))
        out = folder / "extracted"
        done = subprocess.run(["signoff", "extract", str(config), "comparator", "--out", str(out), "--to", str(out)],
                              cwd=ROOT, capture_output=True, text=True)
        netlist = out / "comparator.spice"
        if done.returncode != 0 or not netlist.is_file():
            raise SearchError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")
        gds.unlink()
        return netlist, area

    def delays(self, netlist: Path, folder: Path) -> dict:
        found = {}
        for name, vref in DELAY_CASES:
            run = spice.run(BENCHES / "delay_search.sp", folder / f"delay_{name}_{vref:g}", self.corner(name, vref), [netlist])
            found[f"{name} {vref:g}"] = [run.values.get("tpd_rise_ns"), run.values.get("tpd_fall_ns")]
        return found

    def __call__(self, x) -> dict:
        start = cpu_seconds()
        x = [float(value) for value in x]
        name = point_name(x)
        folder = self.work / "points" / name
        record = {"name": name, "x": x, "design": None, "figures": vars(Figures()), "note": "", "fit": None}
        figures = Figures()
        try:
            self.setup()
            if folder.exists():
                shutil.rmtree(folder)
            design = decode(x, self.template, self.kits)
            first = fit_ratio(design, self.kits, VSPH_MV[0] + 0.4)
            figures.offset_model_mv = self.offset_model(first)
            if figures.offset_model_mv > self.offset_limit_mv + SKIP_NS / WEIGHTS["offset"]:
                record["note"] = f"offset model {figures.offset_model_mv:.2f} mV; no run"
            else:
                design, record["fit"] = self.fit_cross(design, folder, first)
                record["design"] = design.record()
                figures.offset_model_mv = self.offset_model(design)
                cell = folder / "schematic" / "comparator.spice"
                write_atomic(cell, subcircuit(design, "indecomp size search"))
                figures.vsph_mv, figures.supply_ua = self.sweeps(cell, folder)
                figures.headroom_mv = self.headroom(design, cell, folder)
                figures.upper_trip_mv = upper_trip(figures.vsph_mv, figures.offset_model_mv)
                short = shortfalls(figures)
                if penalty(short) > SKIP_NS:
                    record["note"] = "short of " + ", ".join(sorted(short)) + "; no layout"
                else:
                    netlist, figures.area_um2 = self.extract(design, folder)
                    lumped_netlist = folder / "extracted" / "lumped.spice"
                    write_atomic(lumped_netlist, lumped(netlist.read_text()))
                    figures.delay_ns = self.delays(lumped_netlist, folder)
        except (DesignError, ModelError, SizingError, SearchError, spice.SpiceError, gmid.GmidError) as error:
            record["note"] = str(error).split("\n")[0][:300]
            record["figures"] = vars(figures)
            record["objective"] = FAILED_NS
        else:
            record["figures"] = vars(figures)
            record["objective"] = objective(figures, self.offset_limit_mv)
        record["cpu_s"] = round(cpu_seconds() - start, 2)
        return record


def upper_trip(vsph_mv: dict, offset_model_mv: float) -> float | None:
    """The widest window at the typical corners plus the offset model, or None when a typical corner or one of its
    windows was not measured."""
    typical = ("tt_0c", "tt_85c")
    tops = {key: value for key, value in vsph_mv.items() if key.split()[0] in typical}
    if None in tops.values() or {key.split()[0] for key in tops} != set(typical):
        return None
    return max(tops.values()) + offset_model_mv


def headroom_groups(runs: dict[str, dict]) -> dict[str, float | None]:
    """The least margin of each group from the headroom runs by corner (figures named DEVICE_headroom_mv_VREF)."""
    cases = {
        "pair": [(name, "085", device) for name in HEADROOM_CORNERS for device in ("m1", "m2")],
        "tail": [(name, "050", "mb1") for name in HEADROOM_CORNERS],
        "copies": [(name, vref, device) for name in SIGNOFF_CORNERS for vref in ("050", "065", "085") for device in ("m3c", "m4c")],
        "buffer_tail": [(name, vref, "mbt") for name in SIGNOFF_CORNERS for vref in ("050", "065", "085")],
    }
    groups = {}
    for group, wanted in cases.items():
        values = [runs.get(name, {}).get(f"{device}_headroom_mv_{vref}") for name, vref, device in wanted]
        groups[group] = None if None in values else min(values)
    return groups


def gds_area(gds: Path) -> float:
    from .lef import read_cell
    _, cell = read_cell(gds, "comparator")
    box = cell.dbbox()
    return box.width() * box.height()


def to_pool(points: list[dict], count: int) -> list[dict]:
    """The points of the front whose offset model lies nearest the aim, at most `count` and none over POOL_CAP_MV."""
    near = [record for record in points if record["figures"]["offset_model_mv"] <= POOL_CAP_MV]
    return sorted(near, key=lambda record: (abs(record["figures"]["offset_model_mv"] - OFFSET_AIM_MV), record["index"]))[:count]


# the driver

_EVALUATOR: Evaluator | None = None


def _start(evaluator: Evaluator):
    global _EVALUATOR
    _EVALUATOR = evaluator
    os.environ.setdefault("OMP_NUM_THREADS", "1")


def _evaluate(x) -> dict:
    return _EVALUATOR(x)


class Batches:
    """The map that the differential evolution hands its vectors to. It judges them with the evaluator in worker
    processes, appends each record to the log with its index, and says how far the search has come."""

    def __init__(self, evaluate, log: Path, total: int, say=print, pool=None, first_index: int = 0):
        self.evaluate, self.log, self.total, self.say = evaluate, Path(log), total, say
        self.first_index = first_index
        self.records: list[dict] = []
        self.pool = pool

    def __call__(self, function, vectors) -> list[float]:
        vectors = [list(map(float, vector)) for vector in vectors]
        found = list(self.pool.map(self.evaluate, vectors)) if self.pool else [self.evaluate(vector) for vector in vectors]
        with self.log.open("a") as log:
            for record in found:
                record["index"] = self.first_index + len(self.records)
                self.records.append(record)
                log.write(json.dumps(record) + "\n")
        best = min(self.records, key=lambda record: record["objective"])
        minutes = sum(record["cpu_s"] for record in self.records) / 60
        self.say(f"search: {len(self.records)} of {self.total} evaluations, best {best['objective']:.3f} "
                 f"({best['name']}), {minutes:.1f} core-minutes")
        return [record["objective"] for record in found]


def start_population(size: int, seed: int, starts: list[np.ndarray], bounds: list[tuple[float, float]],
                     integral: np.ndarray) -> np.ndarray:
    """A Latin hypercube of the given size with its first rows replaced by the start vectors."""
    from scipy.stats import qmc
    if size < max(5, len(starts) + 1):
        raise SearchError(f"a population of {size} is too small for {len(starts)} start points")
    unit = qmc.LatinHypercube(d=len(bounds), rng=np.random.default_rng(seed)).random(size)
    low, high = np.array([b[0] for b in bounds]), np.array([b[1] for b in bounds])
    population = low + unit * (high - low + integral)
    population = np.where(integral, np.minimum(np.floor(population), high), population)
    for row, vector in enumerate(starts):
        population[row] = np.clip(vector, low, high)
    return population


def _judged_by_batches(x):
    raise SearchError("the differential evolution called its objective itself; every vector must go through Batches")


def search(evaluate, log: Path, evaluations: int, population: int, seed: int, starts: list[np.ndarray], say=print,
           pool=None, space=SPACE, first_index: int = 0) -> list[dict]:
    """The differential evolution: a start population of `population` vectors, then generations of the same size
    until `evaluations` are spent. The count is fixed, never a time."""
    from scipy.optimize import differential_evolution
    if evaluations < 2 * population:
        raise SearchError(f"{evaluations} evaluations are fewer than two generations of {population}")
    bounds = list(getattr(space, "narrow", None) or [variable.bounds for variable in space])
    integral = np.array([bool(variable.choices) for variable in space])
    init = start_population(population, seed, starts, bounds, integral)
    generations = evaluations // population - 1
    batches = Batches(evaluate, log, population * (generations + 1), say, pool, first_index)
    differential_evolution(_judged_by_batches, bounds, init=init, maxiter=generations, rng=np.random.default_rng(seed),
                           integrality=integral, workers=batches, updating="deferred", polish=False, tol=0, atol=0,
                           strategy="currenttobest1bin", mutation=(0.5, 1.0), recombination=0.8)
    return batches.records


def convergence(records: list[dict], step: int) -> list[tuple[int, float]]:
    """The best objective after every `step` evaluations."""
    rows, best = [], math.inf
    for record in records:
        best = min(best, record["objective"])
        if (record["index"] + 1) % step == 0 or record["index"] == len(records) - 1:
            rows.append((record["index"] + 1, best))
    return rows


def read_log(path: Path) -> list[dict]:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SearchError(f"{path}: can't read the search log ({error.strerror})") from None
    records = []
    for number, line in enumerate(lines, 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise SearchError(f"{path}, line {number}: not a record ({error.msg})") from None
        for key in ("index", "name", "x", "figures", "objective", "cpu_s"):
            if key not in record:
                raise SearchError(f"{path}, line {number}: the record has no {key}")
        records.append(record)
    if not records:
        raise SearchError(f"{path}: no record")
    return records


# the offset pooled over seeds on the extracted netlist of a point

def pooled_offset(netlist: Path, corners: dict, folder: Path, seeds=(1, 2, 3), pool=None) -> tuple[dict[str, float], float]:
    """|mean| + 3 sigma of the trip midpoint over OFFSET_SAMPLES samples for each seed, pooled, at each corner, and
    the CPU seconds of the runs. Sample j of seed s draws with the ngspice seed 1000 s + j."""
    jobs = [(name, seed, sample) for name in corners for seed in seeds for sample in range(1, OFFSET_SAMPLES + 1)]
    runner = pool.map if pool else map
    done = list(runner(_offset_sample, [(netlist, corners[name], folder / f"{name}_{seed}_{sample}", 1000 * seed + sample)
                                        for name, seed, sample in jobs]))
    values = [value for value, _ in done]
    found = {}
    for name in corners:
        samples = [value for (corner, _, _), value in zip(jobs, values) if corner == name]
        if any(value is None for value in samples):
            raise SearchError(f"{sum(value is None for value in samples)} samples at {name} gave no offset")
        found[name] = abs(float(np.mean(samples))) + 3 * float(np.std(samples, ddof=1))
    return found, sum(seconds for _, seconds in done)


def _offset_sample(job):
    netlist, corner, folder, seed = job
    start = cpu_seconds()
    run = spice.run(BENCHES / "trip.sp", folder, corner, [netlist], seed=seed, mismatch=True)
    shutil.rmtree(folder, ignore_errors=True)
    return run.values.get("offset_mv"), cpu_seconds() - start


# indecomp size

def narrowed(start: np.ndarray, span: float, space=SPACE) -> list[tuple[float, float]]:
    """Bounds around a start: span of each range on either side, and one choice on either side."""
    bounds = []
    for variable, value in zip(space, start):
        low, high = variable.bounds
        if variable.choices:
            reach = 0 if variable.name == "polarity" else 1
            bounds.append((max(low, value - reach), min(high, value + reach)))
        else:
            width = span * (high - low)
            bounds.append((max(low, value - width), min(high, value + width)))
    return bounds


def size(limits: Path, crossings: Path, tables: Path, starts: list[Path], work: Path, evaluations: int, population: int,
         seed: int, workers: int, pooled_points: int, span: float | None, command: str, say=print,
         from_log: Path | None = None, refine: Path | None = None, model_limit_mv: float = MODEL_LIMIT_MV) -> dict:
    """Search, pool the offset of the points of the front nearest the aim, and return the design record of the chosen
    one. With no points to pool, the search only writes its log and nothing is returned."""
    for path, what in ((limits, "limits file"), (crossings, "crossings configuration")):
        if not Path(path).is_file():
            raise SearchError(f"the {what} {path} is missing")
    if not Path(tables).is_dir():
        raise SearchError(f"the gm/ID table folder {tables} is missing; build it with indecomp gmid")
    designs = [Comparator.load(path) for path in starts]
    if not designs:
        raise SearchError("no start design")
    work = Path(work)
    for given in (from_log, refine):
        if given is not None and Path(given).resolve().parent != work.resolve():
            raise SearchError(f"{given}: a search log is read from its own work folder, {work}, where its netlists are")
    earlier = []
    if refine is not None:
        earlier = read_log(refine)
        designs = best_designs(earlier, max(1, population // 2)) + designs
    kits = load_kits(Path(limits), Path(tables))
    work.mkdir(parents=True, exist_ok=True)
    log = work / ("refine.jsonl" if refine is not None else "points.jsonl")
    if from_log is None:
        log.unlink(missing_ok=True)
    evaluator = Evaluator(limits, crossings, tables, starts[0], work, model_limit_mv)
    vectors = [encode(design, kits) for design in designs]
    space = SPACE if span is None else NarrowSpace(SPACE, narrowed(vectors[0], span))
    with ProcessPoolExecutor(max_workers=workers, initializer=_start, initargs=(evaluator,)) as pool:
        if from_log is None:
            records = search(_evaluate, log, evaluations, population, seed, vectors, say, pool, space=space,
                             first_index=len(earlier))
        else:
            records = read_log(from_log)
        records = earlier + records
        if pooled_points == 0:
            return None
        minutes = sum(record["cpu_s"] for record in records) / 60
        points = front(records)
        chosen_pool = to_pool(points, pooled_points)
        corners = {name: spice.corners(limits)[name] for name in ("tt_0c", "tt_85c")}
        for record in chosen_pool:
            netlist = work / "points" / record["name"] / "extracted" / "comparator.spice"
            # a point pooled by an earlier run of the same work folder keeps its figures
            kept = work / "pooled" / f"{record['name']}.json"
            if kept.is_file():
                earlier_run = json.loads(kept.read_text())
                pooled, seconds = earlier_run["offset_mv"], earlier_run["cpu_s"]
            else:
                pooled, seconds = pooled_offset(netlist, corners, work / "pooled" / record["name"], pool=pool)
                write_atomic(kept, json.dumps({"offset_mv": pooled, "cpu_s": seconds}) + "\n")
            record["figures"]["pooled_offset_mv"] = max(pooled.values())
            record["pooled"] = pooled
            record["pooled_cpu_s"] = round(seconds, 2)
            say(f"search: {record['name']} pooled offset {record['figures']['pooled_offset_mv']:.2f} mV")
    pooled_minutes = sum(record.get("pooled_cpu_s", 0) for record in chosen_pool) / 60
    chosen = choose(chosen_pool, "pooled_offset_mv", OFFSET_AIM_MV)
    design = Comparator.from_record({key: value for key, value in chosen["design"].items() if key != "derived"})
    design = replace(design, generator=f"indecomp size ({command})")
    return describe(design, chosen, records, points, chosen_pool, evaluator, command, seed, minutes, pooled_minutes)


def best_designs(records: list[dict], count: int) -> list[Comparator]:
    """The designs of the candidates of least objective in an earlier search, best first."""
    ranked = sorted((record for record in records if record.get("design")), key=lambda record: (record["objective"], record["index"]))
    if not ranked:
        raise SearchError("the earlier search has no candidate with a design to refine")
    return [Comparator.from_record({key: value for key, value in record["design"].items() if key != "derived"})
            for record in ranked[:count]]


class NarrowSpace(tuple):
    """SPACE with the bounds of a narrowed search; decoding stays that of SPACE."""

    def __new__(cls, space, bounds):
        made = super().__new__(cls, space)
        made.narrow = bounds
        return made


def describe(design, chosen, records, points, pooled, evaluator, command, seed, minutes, pooled_minutes) -> dict:
    from .sizing import hysteresis_table, predict
    from .sizing import VREFS as SIZING_VREFS
    kits = evaluator.kits
    record = design.record()
    summary = lambda item: {"name": item["name"], "index": item["index"], "worst_delay_ns": worst_delay(item["figures"]["delay_ns"]),
                            "offset_model_mv": round(item["figures"]["offset_model_mv"], 3),
                            "pooled_offset_mv": None if item["figures"].get("pooled_offset_mv") is None else round(item["figures"]["pooled_offset_mv"], 3),
                            "supply_ua": round(item["figures"]["supply_ua"], 2), "area_um2": round(item["figures"]["area_um2"], 1),
                            "polarity": item["design"]["buffer"]["polarity"]}
    record["sizing"] = {
        "command": command,
        "vsph_mv": hysteresis_table(design, kits, SIZING_VREFS),
        "effective_ratio": {name: round(predict(design, kit, kit.param("vref")).ratio, 4) for name, kit in kits.items()},
        "offset_sigma_mv": {key: round(value, 3) for key, value in offset_sigma(design, kits["tt_0c"], evaluator.mismatch).items()},
        "search": {"seed": seed, "evaluations": len(records), "core_minutes": round(minutes, 1),
                   "pooled_core_minutes": round(pooled_minutes, 1), "chosen": summary(chosen),
                   "figures": chosen["figures"], "front": [summary(item) for item in points],
                   "convergence": convergence(records, max(1, len(records) // 20))},
    }
    return record
