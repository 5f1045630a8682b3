"""Sizing of the comparator of Nonlinear Analog Circuits, section 27.1, from gm/ID tables and a short loop of runs."""

from __future__ import annotations

import functools
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import gmid, spice
from .comparator import Comparator
from .devices import DesignError, Mos
from .hysteresis import (Decision, Mirror, ModelError, Part, Shifted, bisect, ceiling, decision_fold, preamp_large_signal,
                         ratio_at, switching_point)
from .netlist import subcircuit, write_atomic
from .units import Quantity

ROOT = Path(__file__).resolve().parents[2]
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
VREFS = (0.5, 0.65, 0.85)
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"

# the specification's limits with the plan's margins
DELAY_LIMIT_NS = 3.0
DELAY_MARGIN = 0.15
HYSTERESIS_MV = (6.0, 16.0)
HYSTERESIS_MARGIN_MV = 1.0
OFFSET_LIMIT_MV = 10.0
OFFSET_MARGIN = 0.30
SUPPLY_LIMIT_UA = 150.0

AIMS = {"delay": DELAY_LIMIT_NS / (1 + DELAY_MARGIN), "offset": OFFSET_LIMIT_MV / (1 + OFFSET_MARGIN),
        "supply": SUPPLY_LIMIT_UA}

# the loop runs on the schematic, so its delays are scaled by the first cut's ratio of extracted to schematic
# delay at the worst case (5.43 ns against 2.98 ns, first-cut report) before they are held to the aim
EXTRACTED_OVER_SCHEMATIC = 5.43 / 2.98

# the search
DECISION_LENGTHS_UM = (0.3, 0.4, 0.5, 0.75)
DECISION_VOLTAGES = (0.5, 0.6)
TAIL_CURRENTS_UA = (40.0, 44.0, 48.0)
DECISION_FINGERS = 2
TAIL_FINGERS = 10
OFFSET_SAMPLES = 40
ITERATIONS = 2
KEPT = 4


def reach(schematic_delay_ns: float, offset_mv: float) -> float:
    """The larger fraction of its aim that the delay, scaled to the extracted netlist, or the offset reaches."""
    return max(schematic_delay_ns * EXTRACTED_OVER_SCHEMATIC / AIMS["delay"], offset_mv / AIMS["offset"])


class SizingError(RuntimeError):
    """A sizing that can't go on, with what is missing or wrong."""


def length(value_um: float) -> Quantity:
    return Quantity(round(value_um, 6) * 1e-6, "length")


def mos(model: str, w_um: float, l_um: float, ng: int, name: str) -> Mos:
    return Mos(model, length(w_um), length(l_um), ng, name)


def on_grid(total_um: float, fingers: int, upward: bool = False) -> float:
    """A total width whose fingers lie on the 0.01 um grid."""
    finger = total_um / fingers * 100
    finger = math.ceil(finger - 1e-9) if upward else round(finger)
    return max(finger, 15) / 100 * fingers


# kit data

def kit_mismatch() -> dict[str, dict[str, float]]:
    """The kit's mismatch parameters: threshold in V um and current factor in um, for each polarity."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's mismatch parameters can't be read")
    path = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", MISMATCH_LIBRARY)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"the kit's mismatch library {MISMATCH_LIBRARY} can't be read ({error.strerror})") from None
    found = {}
    for polarity in ("nmos", "pmos"):
        values = {}
        for name, key in (("delvto", "threshold"), ("factuo", "factor")):
            match = re.search(rf"^\.param\s+sg13g2_lv_{polarity}_{name}_mm\s*=\s*([-+0-9.eE]+)", text, re.M)
            if not match:
                raise SizingError(f"{MISMATCH_LIBRARY} has no sg13g2_lv_{polarity}_{name}_mm")
            values[key] = float(match[1])
        found[polarity[0]] = values
    return found


@dataclass(frozen=True)
class Kit:
    """The tables of one corner."""

    corner: spice.Corner
    nmos: object
    pmos: object

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def param(self, name: str) -> float:
        params = dict(self.corner.params)
        if name not in params:
            raise SizingError(f"corner {self.corner.name} has no parameter {name}")
        return float(params[name])

    def part(self, device: Mos) -> Part:
        return Part(self.nmos if device.polarity == "n" else self.pmos, device.w_um, device.l_um, device.w_um / device.ng)


def load_kits(limits: Path, folder: Path) -> dict[str, Kit]:
    kits = {}
    for name, corner in spice.corners(limits).items():
        try:
            kits[name] = Kit(corner, gmid.load(NMOS, name, folder), gmid.load(PMOS, name, folder))
        except gmid.GmidError as error:
            raise SizingError(f"{error}; build the tables with indecomp gmid") from None
    return kits


# operating point

@dataclass(frozen=True)
class Preamp:
    i_ss: float
    tail: float
    drain: float
    g_m: float
    division: float
    load_vsg: float
    bias_vgs: float


def preamp_point(design: Comparator, kit: Kit, vref: float) -> Preamp:
    return solve_preamp(design.bias, design.preamp, design.clamp, kit, vref)


# the search changes only the decision devices between calls, so the preamp is solved once for each corner
@functools.lru_cache(maxsize=None)
def solve_preamp(bias, stage, clamp_device: Mos, kit: Kit, vref: float) -> Preamp:
    """Tail current and node, the preamp drains, g_m of one input device, and the share of the pair's difference
    current that reaches the loads past the clamp and the pair's own output conductance, g_L / (g_L + g_ds + 2 g_clamp)."""
    vdd, ibias = kit.vdd, kit.param("ibias")
    diode, tail = kit.part(bias.diode), kit.part(bias.tail)
    pair, load, clamp = kit.part(stage.pair), kit.part(stage.load), kit.part(clamp_device)
    if clamp_device.polarity != "p":
        raise SizingError("clamp: the model takes a PMOS clamp with its gate on vss")
    bias_vgs = float(diode.diode_voltage(ibias, vdd))

    # tail current and node together, because the tail's drain is the pair's source
    i_ss, node = float(tail.id(bias_vgs, 0.3)), 0.3
    for _ in range(30):
        load_vsg = float(load.diode_voltage(i_ss / 2, vdd))
        drain = vdd - load_vsg
        top = min(vref, drain, 0.8)
        node = float(bisect(lambda v: -pair.id(vref - v, np.maximum(drain - v, 0.0), v), -i_ss / 2, 0.0, top))
        if node > top - 1e-3:
            raise SizingError(f"the input pair can't carry I_SS/2 = {i_ss / 2 * 1e6:.1f} uA at vref {vref} V")
        updated = float(tail.id(bias_vgs, node))
        if abs(updated - i_ss) < 1e-9 * i_ss:
            break
        i_ss = updated
    load_vsg = float(load.diode_voltage(i_ss / 2, vdd))
    drain = vdd - load_vsg
    g_m = float(pair.value("gm", vref - node, drain - node, node))
    g_pair = float(pair.value("gds", vref - node, drain - node, node))
    g_load = float(load.value("gm", load_vsg, load_vsg) + load.value("gds", load_vsg, load_vsg))
    g_clamp = float(clamp.value("gds", drain, 0.0, vdd - drain))
    return Preamp(i_ss, node, drain, g_m, g_load / (g_load + g_pair + 2 * g_clamp), load_vsg, bias_vgs)


def decision_parts(design: Comparator, kit: Kit):
    mirror = Mirror(kit.part(design.preamp.load), kit.part(design.copies), kit.vdd)
    return kit.part(design.decision.diode), kit.part(design.decision.cross), mirror


@dataclass(frozen=True)
class Hysteresis:
    vsph_mv: float
    ratio: float
    high: float
    low: float
    preamp: Preamp


# the search asks for the same design at the same corner from several of its steps
@functools.lru_cache(maxsize=None)
def predict(design: Comparator, kit: Kit, vref: float) -> Hysteresis:
    """V_SPH of equation (27.6) with the effective ratio of the decision circuit and g_m after the clamp."""
    preamp = preamp_point(design, kit, vref)
    diode, cross, mirror = decision_parts(design, kit)
    fold = decision_fold(Decision.matched(diode, cross), mirror, preamp.i_ss, kit.vdd)
    vsph = switching_point(preamp.i_ss, preamp.g_m * preamp.division, fold.ratio)
    return Hysteresis(vsph * 1e3, fold.ratio, fold.vop, fold.vom, preamp)


# offset

THRESHOLD_STEP = 1e-3
FACTOR_STEP = 1e-3


def offset_sigma(design: Comparator, kit: Kit, mismatch: dict) -> dict[str, float]:
    """Input-referred sigma of the offset in mV from each group of devices, and of V_SPH from the decision devices.
    A current error of the fraction e in the pair moves a trip point by e / (gm/ID of the pair), and one in the
    copies by that over the share of the clamp. Each decision device is shifted in threshold and in current factor,
    and the ratio at the fold of each state is solved again at the fold's own low node, which gives the derivative
    of the largest ratio because the ratio is flat there."""
    vref = kit.param("vref")
    state = predict(design, kit, vref)
    preamp = state.preamp
    pair_ratio = preamp.g_m / (preamp.i_ss / 2)

    def sigmas(device: Mos):
        values = mismatch[device.polarity]
        area = device.w_um * device.l_um
        return values["threshold"] / math.sqrt(area), values["factor"] / math.sqrt(area)

    threshold, factor = sigmas(design.preamp.pair)
    pair = 2 * (threshold ** 2 + (factor / pair_ratio) ** 2)

    load, copy = kit.part(design.preamp.load), kit.part(design.copies)
    mirror_ratio = float(load.value("gm", preamp.load_vsg, preamp.load_vsg) / load.id(preamp.load_vsg, preamp.load_vsg))
    load_threshold, load_factor = sigmas(design.preamp.load)
    copy_threshold, copy_factor = sigmas(design.copies)
    mirror = (2 * (mirror_ratio ** 2 * (load_threshold ** 2 + copy_threshold ** 2) + load_factor ** 2 + copy_factor ** 2)
              / (pair_ratio * preamp.division) ** 2)

    diode, cross, copies = decision_parts(design, kit)
    matched = Decision.matched(diode, cross)
    top = ceiling(matched, preamp.i_ss, kit.vdd)
    base = ratio_at(matched, copies, preamp.i_ss, kit.vdd, state.low, top)
    slope = preamp.i_ss / (preamp.g_m * preamp.division) * 2 / (1 + base) ** 2
    # each device's place in the state with vop high, then in the state with vom high
    places = {"M5": ("high_diode", "low_diode"), "M6": ("high_cross", "low_cross"),
              "M8": ("low_diode", "high_diode"), "M7": ("low_cross", "high_cross")}
    offset = spread = 0.0
    for name, (rising, falling) in places.items():
        device = design.decision.diode if name in ("M5", "M8") else design.decision.cross
        part = diode if name in ("M5", "M8") else cross
        for step, sigma, shifted in ((THRESHOLD_STEP, sigmas(device)[0], Shifted(part.table, shift=THRESHOLD_STEP)),
                                     (FACTOR_STEP, sigmas(device)[1], Shifted(part.table, factor=1 + FACTOR_STEP))):
            moved = replace(part, table=shifted)
            up = ratio_at(replace(matched, **{rising: moved}), copies, preamp.i_ss, kit.vdd, state.low, top) - base
            down = ratio_at(replace(matched, **{falling: moved}), copies, preamp.i_ss, kit.vdd, state.low, top) - base
            offset += (slope * (up - down) / 2 / step * sigma) ** 2
            spread += (slope * (up + down) / 2 / step * sigma) ** 2

    mv = 1e3
    return {"pair": math.sqrt(pair) * mv, "loads and copies": math.sqrt(mirror) * mv,
            "decision": math.sqrt(offset) * mv, "total": math.sqrt(pair + mirror + offset) * mv,
            "vsph": math.sqrt(spread) * mv}


# supply

def supply_current(design: Comparator, kit: Kit, vref: float) -> float:
    """Static current from vdd with vp 50 mV above vm, bias current included, in A."""
    vdd = kit.vdd
    preamp = preamp_point(design, kit, vref)
    diode, cross, mirror = decision_parts(design, kit)
    i_op, i_om = (float(value) for value in preamp_large_signal(0.05, preamp.i_ss, preamp.g_m * preamp.division))

    high = 0.5
    for _ in range(20):
        into_high = float(mirror.forward(i_op, high))
        high, previous = float(diode.diode_voltage(into_high, vdd)), high
        if abs(high - previous) < 1e-7:
            break
    into_low_at = lambda v: diode.id(v, v) + cross.id(high, v) - mirror.forward(i_om, v)
    low = float(bisect(into_low_at, 0.0, 0.0, high))
    copies = into_high + float(mirror.forward(i_om, low))

    sink, mirror_diode = kit.part(design.bias.sink), kit.part(design.bias.mirror)
    branch = float(sink.id(preamp.bias_vgs, 0.6))
    for _ in range(20):
        vsg = float(mirror_diode.diode_voltage(branch, vdd))
        branch, previous = float(sink.id(preamp.bias_vgs, vdd - vsg)), branch
        if abs(branch - previous) < 1e-6 * branch:
            break
    tail, pair = kit.part(design.buffer.tail), kit.part(design.buffer.pair)
    buffer = float(tail.id(vsg, 0.3))
    for _ in range(20):
        node = low + float(pair.diode_voltage(buffer, vdd))
        buffer, previous = float(tail.id(vsg, max(vdd - node, 0.0))), buffer
        if abs(buffer - previous) < 1e-6 * buffer:
            break
    return kit.param("ibias") + branch + preamp.i_ss + copies + buffer


# delay

@dataclass(frozen=True)
class DelayModel:
    """Delay past the step as a fixed part (buffer, inverter and what the terms miss) and three terms: the pole of
    dp and dm, the slew of the tail node from a high input, and the climb of the losing decision node on the drive
    left past the trip point. The tail node slews from one VGS below vdd, where a high input leaves it."""

    fixed_ns: float = 1.3

    def terms(self, design: Comparator, kit: Kit, vref: float, vsph_worst_mv: float) -> dict[str, float]:
        preamp = preamp_point(design, kit, vref)
        diode, cross, mirror = decision_parts(design, kit)
        state = predict(design, kit, vref)
        pair, load = kit.part(design.preamp.pair), kit.part(design.preamp.load)
        copy, tail = kit.part(design.copies), kit.part(design.bias.tail)
        buffer = kit.part(design.buffer.pair)
        vgs, vds = vref - preamp.tail, preamp.drain - preamp.tail
        vsg = preamp.load_vsg

        preamp_node = (pair.value("cdd", vgs, vds, preamp.tail) + load.value("cdd", vsg, vsg) + load.value("cgg", vsg, vsg)
                       + copy.value("cgg", vsg, 0.6))
        g_load = load.value("gm", vsg, vsg) + load.value("gds", vsg, vsg)
        tail_node = tail.value("cdd", preamp.bias_vgs, preamp.tail) + pair.value("cgg", vgs, vds, preamp.tail)
        swing = kit.vdd - vref
        high, low = state.high, max(state.low, 0.025)
        decision_node = (diode.value("cgg", high, high) + diode.value("cdd", high, high) + cross.value("cgg", high, low)
                         + cross.value("cdd", low, high) + copy.value("cdd", vsg, kit.vdd - high) + buffer.value("cgg", 0.5, 0.5))
        copy_ratio = design.copies.w_um / design.preamp.load.w_um
        overdrive = kit.param("od") - vsph_worst_mv * 1e-3
        if overdrive <= 0:
            return {"preamp": math.inf, "slew": math.inf, "decision": math.inf, "node_ff": float(decision_node) * 1e15}
        drive = (1 + state.ratio) / 2 * copy_ratio * preamp.g_m * preamp.division * overdrive
        return {"preamp": float(preamp_node / g_load) * 1e9, "slew": float(tail_node * swing / preamp.i_ss) * 1e9,
                "decision": float(decision_node * high / drive) * 1e9, "node_ff": float(decision_node) * 1e15}

    def delay_ns(self, terms: dict[str, float]) -> float:
        return self.fixed_ns + terms["preamp"] + terms["slew"] + terms["decision"]


# candidates

@dataclass(frozen=True)
class Point:
    """One point of the search: the decision length, the diode voltage of the decision devices at I_SS/2, and I_SS."""

    decision_l_um: float
    decision_v: float
    i_ss_ua: float

    def label(self) -> str:
        return f"decision L {self.decision_l_um:g} um at {self.decision_v:g} V, I_SS {self.i_ss_ua:g} uA"


def fixed_stages(template: Comparator) -> Comparator:
    """The stages that the search does not size. The branch of MB2 and MB3 carries a quarter of ibias, which MBT
    multiplies to the buffer's 20 uA, and the clamp of 1.0/0.5 um narrows the spread of V_SPH over the corners.
    The buffer's mirror and the inverter are half the first cut's width, which took 0.1 ns off the worst extracted
    delay on the compact decision group (0.3 ns before it), because bo carries the gates of the inverter and the
    drain of MN1."""
    bias = replace(template.bias, sink=mos(NMOS, 2.0, 2.0, 1, "bias.sink"), mirror=mos(PMOS, 4.0, 1.0, 1, "bias.mirror"))
    buffer = replace(template.buffer, tail=mos(PMOS, 32.0, 1.0, 8, "buffer.tail"), load=mos(NMOS, 2.0, 0.5, 1, "buffer.load"))
    inverter = replace(template.inverter, n=mos(NMOS, 1.0, 0.13, 1, "inverter.n"), p=mos(PMOS, 2.0, 0.13, 1, "inverter.p"))
    return replace(template, bias=bias, buffer=buffer, inverter=inverter, clamp=mos(PMOS, 1.0, 0.5, 1, "clamp"))


def shaped(template: Comparator, point: Point, nominal: Kit) -> Comparator:
    """The template with the tail and decision diodes of a point, and the cross-coupled pair drawn as the diodes."""
    diode_reference = template.bias.diode
    tail_w = diode_reference.w_um * point.i_ss_ua * 1e-6 / nominal.param("ibias")
    tail = mos(NMOS, on_grid(tail_w, TAIL_FINGERS), diode_reference.l_um, TAIL_FINGERS, "bias.tail")
    diode_w = 1.0
    for _ in range(4):
        per_um = float(nominal.nmos.value("id", point.decision_l_um, point.decision_v, point.decision_v,
                                          finger=diode_w / DECISION_FINGERS))
        diode_w = on_grid(point.i_ss_ua * 1e-6 / 2 / per_um, DECISION_FINGERS)
    diode = mos(NMOS, diode_w, point.decision_l_um, DECISION_FINGERS, "decision.diode")
    return replace(template, bias=replace(template.bias, tail=tail),
                   decision=replace(template.decision, diode=diode, cross=replace(diode, field="decision.cross")))


def with_cross(design: Comparator, finger_hundredths: int) -> Comparator:
    diode = design.decision.diode
    cross = mos(NMOS, finger_hundredths / 100 * diode.ng, diode.l_um, diode.ng, "decision.cross")
    return replace(design, decision=replace(design.decision, cross=cross))


def hysteresis_table(design: Comparator, kits: dict[str, Kit], vrefs=None) -> dict[str, dict[str, float]]:
    table = {}
    for name, kit in kits.items():
        table[name] = {f"{vref:g}": round(predict(design, kit, vref).vsph_mv, 3)
                       for vref in (vrefs or (kit.param("vref"),))}
    return table


def least_hysteresis(design: Comparator, kits: dict[str, Kit], names) -> tuple[str, float]:
    values = {name: predict(design, kits[name], kits[name].param("vref")).vsph_mv for name in names}
    name = min(values, key=values.get)
    return name, values[name]


def fit_ratio(shape: Comparator, kits: dict[str, Kit], target_mv: float) -> Comparator:
    """The narrowest cross-coupled pair whose least V_SPH over the corners reaches the target."""
    diode_finger = round(shape.decision.diode.w_um / shape.decision.diode.ng * 100)
    names = list(kits)
    corner, _ = least_hysteresis(with_cross(shape, round(diode_finger * 1.35)), kits, names)
    for _ in range(3):
        low, high = diode_finger, 2 * diode_finger
        if predict(with_cross(shape, high), kits[corner], kits[corner].param("vref")).vsph_mv < target_mv:
            raise SizingError(f"twice the diode width gives less than {target_mv:.2f} mV at {corner}")
        while high - low > 1:
            middle = (low + high) // 2
            if predict(with_cross(shape, middle), kits[corner], kits[corner].param("vref")).vsph_mv >= target_mv:
                high = middle
            else:
                low = middle
        design = with_cross(shape, high)
        least, value = least_hysteresis(design, kits, names)
        if value >= target_mv - 1e-9:
            return design
        corner = least
    raise SizingError(f"no cross-coupled width holds {target_mv:.2f} mV at every corner")


@dataclass(frozen=True)
class Calibration:
    """What the loop learnt from its runs: the model's V_SPH over the measured one at the corner of least
    hysteresis, and the measured offset, delay and supply over the models' figures."""

    hysteresis: float = 1.0
    offset: float = 1.0
    delay_fixed_ns: float = 1.3
    supply: float = 1.0


@dataclass
class Estimate:
    point: Point
    design: Comparator | None = None
    hysteresis_mv: dict = field(default_factory=dict)
    worst_trip_mv: float = math.nan
    offset_mv: float = math.nan
    delay_ns: float = math.nan
    supply_ua: float = math.nan
    score: float = math.inf
    note: str = ""

    def short(self) -> dict[str, float]:
        """Each row the estimate misses with its margin, as the fraction past the aim."""
        aims = AIMS | {"hysteresis": HYSTERESIS_MV[1] - HYSTERESIS_MARGIN_MV}
        figures = {"delay": self.delay_ns * EXTRACTED_OVER_SCHEMATIC, "offset": self.offset_mv, "supply": self.supply_ua,
                   "hysteresis": max(self.hysteresis_mv.values(), default=math.nan)}
        return {row: figures[row] / aim - 1 for row, aim in aims.items() if not figures[row] <= aim}


WORST_DELAY = ("ss_85c",)


def estimate(template: Comparator, point: Point, kits: dict[str, Kit], calibration: Calibration,
             mismatch: dict) -> Estimate:
    result = Estimate(point)
    try:
        nominal = kits["tt_0c"]
        # a model that reads high raises the aim, and one that reads low keeps it, so the margin holds
        target = (HYSTERESIS_MV[0] + HYSTERESIS_MARGIN_MV) * max(calibration.hysteresis, 1.0)
        design = fit_ratio(shaped(template, point, nominal), kits, target)
        result.design = design
        result.hysteresis_mv = {name: predict(design, kit, kit.param("vref")).vsph_mv for name, kit in kits.items()}
        trips = [predict(design, kits[name], vref).vsph_mv for name in WORST_DELAY for vref in VREFS]
        result.worst_trip_mv = max(trips) / calibration.hysteresis
        sigma = max(offset_sigma(design, kits[name], mismatch)["total"] for name in ("tt_0c", "tt_85c"))
        result.offset_mv = 3 * sigma * calibration.offset
        model = DelayModel(calibration.delay_fixed_ns)
        result.delay_ns = max(model.delay_ns(model.terms(design, kits[name], vref, result.worst_trip_mv))
                              for name in WORST_DELAY for vref in VREFS)
        result.supply_ua = max(supply_current(design, kits[name], 0.85) for name in ("ff_0c", "ff_85c")) * 1e6 * calibration.supply
    except (SizingError, ModelError, gmid.GmidError, DesignError) as error:
        result.note = str(error)
        return result
    short = result.short()
    if "supply" in short or "hysteresis" in short:
        result.note = "misses " + ", ".join(sorted(short))
        return result
    result.score = reach(result.delay_ns, result.offset_mv)
    return result


def search_points() -> list[Point]:
    return [Point(l, v, i) for l in DECISION_LENGTHS_UM for v in DECISION_VOLTAGES for i in TAIL_CURRENTS_UA]


def choose(estimates: list[Estimate]) -> Estimate:
    """The least supply among the points that meet every row with margin; failing that, the point that misses
    by the least fraction, and among points within 1 % of that, the one of least supply."""
    usable = [item for item in estimates if math.isfinite(item.score)]
    if not usable:
        notes = "; ".join(f"{item.point.label()}: {item.note}" for item in estimates[:5])
        raise SizingError(f"no point of the search can be built: {notes}")
    meeting = [item for item in usable if item.score <= 1.0]
    if meeting:
        return min(meeting, key=lambda item: (item.supply_ua, item.score))
    best = min(item.score for item in usable)
    close = [item for item in usable if item.score <= best * 1.01]
    return min(close, key=lambda item: (item.supply_ua, item.score))


# the loop of runs

BENCHES = ROOT / "benches"


@dataclass
class Measured:
    hysteresis_mv: dict = field(default_factory=dict)
    worst_trip_mv: float | None = None
    offset_mv: float | None = None
    offset_samples: int = 0
    delay_ns: dict = field(default_factory=dict)
    supply_ua: float | None = None
    runs: int = 0

    def worst_delay(self, corners=WORST_DELAY) -> float | None:
        found = [value for name in corners for pair in self.delay_ns.get(name, {}).values() for value in pair]
        return None if not found or None in found else max(found)

    def short(self) -> dict[str, str]:
        """Each row that the runs miss with the plan's margin, and by how much. The delay is scaled to the
        extracted netlist by the first cut's ratio."""
        short = {}
        worst = self.worst_delay()
        figures = {"delay": None if worst is None else worst * EXTRACTED_OVER_SCHEMATIC, "offset": self.offset_mv,
                   "supply": self.supply_ua}
        for row, aim in AIMS.items():
            value = figures[row]
            if value is None:
                short[row] = "no figure"
            elif value > aim:
                short[row] = f"{value:.3g} against {aim:.3g}, {100 * (value / aim - 1):.0f} % short"
        values = [value for value in self.hysteresis_mv.values() if value]
        low, high = HYSTERESIS_MV[0] + HYSTERESIS_MARGIN_MV, HYSTERESIS_MV[1] - HYSTERESIS_MARGIN_MV
        if len(values) < len(self.hysteresis_mv) or not values or min(values) < low or max(values) > high:
            span = f"{min(values):.3g} to {max(values):.3g} mV" if values else "no figure"
            short["hysteresis"] = f"{span} against {low:g} to {high:g}"
        return short

    def score(self) -> tuple[int, float, float]:
        """Sort key of the loop's candidates: those that hold hysteresis and supply first, then the largest
        fraction of the aim that delay or offset reach, then the supply."""
        short = self.short()
        worst = self.worst_delay()
        if worst is None or self.offset_mv is None or self.supply_ua is None:
            return (2, math.inf, math.inf)
        return (int("hysteresis" in short or "supply" in short), reach(worst, self.offset_mv), self.supply_ua)


def without_clamp(netlist: str) -> str:
    """The subcircuit with the clamp's card taken out, for the loop's runs without the clamp."""
    lines = netlist.split("\n")
    kept = [line for line in lines if not line.startswith("XMC ")]
    if len(kept) != len(lines) - 1:
        raise SizingError("the netlist has no single clamp card XMC")
    return "\n".join(kept)


def simulate(job):
    deck, folder, corner, cells, seed, mismatch = job
    try:
        return spice.run(deck, folder, corner, cells, seed=seed, mismatch=mismatch).values
    except spice.SpiceError as error:
        return {"error": str(error)}


def netlists(design: Comparator, work: Path) -> tuple[Path, Path]:
    netlist = subcircuit(design, "indecomp size")
    cells, bare = work / "cells" / "comparator.spice", work / "cells_without_clamp" / "comparator.spice"
    write_atomic(cells, netlist)
    write_atomic(bare, without_clamp(netlist))
    return cells, bare


def simulate_all(jobs: dict, workers: int) -> dict:
    keys = list(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(keys, pool.map(simulate, [jobs[key] for key in keys])))
    failed = [f"{key}: {value['error']}" for key, value in results.items() if "error" in value]
    if failed:
        raise SizingError(f"{len(failed)} loop runs failed, the first {failed[0]}")
    return results


def measure(design: Comparator, kits: dict[str, Kit], work: Path, workers: int, say=print) -> Measured:
    """The loop's runs on the schematic: the trip bench at every corner and at the worst trip point, the 40-sample
    trip run at tt_0c, the delay bench at the worst corners and the supply bench at ff with vref 0.85 V."""
    cells, _ = netlists(design, work)
    trip, delay, supply = ((BENCHES / name).read_text() for name in ("trip.sp", "delay.sp", "supply.sp"))
    jobs = {}
    for name, kit in kits.items():
        jobs[("trip", name)] = (trip, work / "trip" / name, kit.corner, [cells], spice.SEED, False)
    jobs[("trip", "ss_85c", 0.85)] = (trip, work / "trip" / "ss_85c_0.85", kits["ss_85c"].corner.changed(vref=0.85),
                                      [cells], spice.SEED, False)
    for sample in range(1, OFFSET_SAMPLES + 1):
        jobs[("sample", sample)] = (trip, work / "samples" / str(sample), kits["tt_0c"].corner, [cells], sample, True)
    for name in WORST_DELAY:
        for vref in VREFS:
            corner = kits[name].corner.changed(vref=vref)
            jobs[("delay", name, vref)] = (delay, work / "delay" / f"{name}_{vref:g}", corner, [cells], spice.SEED, False)
    for name in ("ff_0c", "ff_85c"):
        jobs[("supply", name)] = (supply, work / "supply" / name, kits[name].corner.changed(vref=0.85), [cells],
                                  spice.SEED, False)
    results = simulate_all(jobs, workers)
    say(f"indecomp size: {len(jobs)} runs")

    found = Measured(runs=len(jobs))
    for name in kits:
        found.hysteresis_mv[name] = results[("trip", name)].get("hysteresis_mv")
    found.worst_trip_mv = results[("trip", "ss_85c", 0.85)].get("trip_rise_mv")
    offsets = [results[("sample", sample)].get("offset_mv") for sample in range(1, OFFSET_SAMPLES + 1)]
    valid = [value for value in offsets if value is not None]
    found.offset_samples = len(valid)
    if len(valid) == OFFSET_SAMPLES:
        found.offset_mv = abs(float(np.mean(valid))) + 3 * float(np.std(valid, ddof=1))
    for name in WORST_DELAY:
        for vref in VREFS:
            value = results[("delay", name, vref)]
            found.delay_ns.setdefault(name, {})[f"{vref:g}"] = [value.get("tpd_rise_ns"), value.get("tpd_fall_ns")]
    currents = [results[("supply", name)].get(figure) for name in ("ff_0c", "ff_85c")
                for figure in ("idd_out_high_ua", "idd_out_low_ua")]
    found.supply_ua = None if None in currents else max(currents)
    return found


def clamp_runs(design: Comparator, kits: dict[str, Kit], work: Path, workers: int, say=print) -> tuple[dict, dict, int]:
    """The delay bench at every corner and vref, with the clamp and without it, as rise and fall in ns."""
    cells, bare = netlists(design, work)
    delay = (BENCHES / "delay.sp").read_text()
    jobs = {}
    for name, kit in kits.items():
        for vref in VREFS:
            corner = kit.corner.changed(vref=vref)
            for kind, netlist in (("with", cells), ("without", bare)):
                jobs[(kind, name, vref)] = (delay, work / kind / f"{name}_{vref:g}", corner, [netlist], spice.SEED, False)
    results = simulate_all(jobs, workers)
    say(f"indecomp size: {len(jobs)} runs with and without the clamp")
    tables = {"with": {}, "without": {}}
    for (kind, name, vref), value in results.items():
        tables[kind].setdefault(name, {})[f"{vref:g}"] = [value.get("tpd_rise_ns"), value.get("tpd_fall_ns")]
    return tables["with"], tables["without"], len(jobs)


def calibrate(chosen: Estimate, measured: Measured, kits: dict[str, Kit], mismatch: dict,
              previous: Calibration) -> Calibration:
    valid = {name: value for name, value in measured.hysteresis_mv.items() if value}
    if not valid:
        raise SizingError("the trip bench gave no hysteresis at any corner, so the loop can't go on")
    corner = min(valid, key=valid.get)
    raw = predict(chosen.design, kits[corner], kits[corner].param("vref")).vsph_mv
    hysteresis = raw / valid[corner]
    offset = previous.offset
    if measured.offset_mv is not None:
        offset = measured.offset_mv / (3 * offset_sigma(chosen.design, kits["tt_0c"], mismatch)["total"])
    delay = previous.delay_fixed_ns
    worst = measured.worst_delay()
    if worst is not None:
        delay = previous.delay_fixed_ns + worst - chosen.delay_ns
    supply = previous.supply
    if measured.supply_ua is not None:
        supply = previous.supply * measured.supply_ua / chosen.supply_ua
    return Calibration(hysteresis, offset, delay, supply)


# search in worker processes, each with its own tables

_KITS: dict[str, Kit] = {}


def _start(limits: str, tables: str):
    _KITS.update(load_kits(Path(limits), Path(tables)))


def _estimate(arguments):
    template, point, calibration, mismatch = arguments
    return estimate(template, point, _KITS, calibration, mismatch)


def search(template, points, calibration, mismatch, limits: Path, tables: Path, workers: int) -> list[Estimate]:
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=workers, initializer=_start, initargs=(str(limits), str(tables))) as pool:
        return list(pool.map(_estimate, [(template, point, calibration, mismatch) for point in points]))


def rounded(values, digits=3):
    if isinstance(values, dict):
        return {key: rounded(value, digits) for key, value in values.items()}
    if isinstance(values, (list, tuple)):
        return [rounded(value, digits) for value in values]
    if isinstance(values, float):
        return round(values, digits)
    return values


def size(limits: Path, start: Path, tables: Path, work: Path, workers: int, command: str, say=print) -> dict:
    """Size the comparator and return its design record with the predictions and the loop's figures."""
    start_design = Comparator.load(start)
    if start_design.buffer.polarity != "pmos":
        raise SizingError(f"{start}: buffer.polarity is {start_design.buffer.polarity}, and indecomp size sizes only the pmos form so far")
    kits = load_kits(limits, tables)
    for needed in ("tt_0c", "tt_85c", "ss_85c", "ff_0c", "ff_85c"):
        if needed not in kits:
            raise SizingError(f"the limits file has no corner {needed}, which the sizing loop runs")
    mismatch = kit_mismatch()
    template = replace(fixed_stages(start_design), generator=f"indecomp size ({command})")
    calibration = Calibration()
    iterations = []
    tried = []
    runs = 0
    points = search_points()
    for iteration in range(ITERATIONS):
        estimates = search(template, points, calibration, mismatch, limits, tables, workers)
        # later iterations look again only at the best points of the first
        ranked = sorted((item for item in estimates if math.isfinite(item.score)), key=lambda item: item.score)
        points = [item.point for item in ranked[:KEPT]] or points
        chosen = choose(estimates)
        say(f"indecomp size: iteration {iteration + 1}, {chosen.point.label()}, r = {chosen.design.decision.ratio:.4f}")
        measured = measure(chosen.design, kits, work / f"iteration{iteration + 1}", workers, say)
        runs += measured.runs
        tried.append((chosen, measured))
        iterations.append({
            "point": chosen.point.label(), "r": round(chosen.design.decision.ratio, 4),
            "estimate": rounded({"hysteresis_mv": chosen.hysteresis_mv, "offset_mv": chosen.offset_mv,
                                 "delay_ns": chosen.delay_ns, "supply_ua": chosen.supply_ua}),
            "measured": rounded({"hysteresis_mv": measured.hysteresis_mv, "worst_trip_mv": measured.worst_trip_mv,
                                 "offset_mv": measured.offset_mv, "delay_ns": measured.worst_delay(),
                                 "supply_ua": measured.supply_ua}),
            "short": measured.short(),
        })
        calibration = calibrate(chosen, measured, kits, mismatch, calibration)

    # the best candidate that the runs measured, not merely the last
    best = min(range(len(tried)), key=lambda index: tried[index][1].score())
    chosen, measured = tried[best]
    design = chosen.design
    say(f"indecomp size: keeping iteration {best + 1}, {chosen.point.label()}")
    with_clamp, without, count = clamp_runs(design, kits, work / "clamp", workers, say)
    runs += count

    record = design.record()
    record["sizing"] = {
        "command": command,
        "vsph_mv": hysteresis_table(design, kits, VREFS),
        "effective_ratio": {name: round(predict(design, kit, kit.param("vref")).ratio, 4) for name, kit in kits.items()},
        "offset_sigma_mv": rounded(offset_sigma(design, kits["tt_0c"], mismatch)),
        "loop": {
            "runs": runs,
            "iterations": iterations,
            "kept": best + 1,
            "delay_ns": rounded(with_clamp),
            "delay_without_clamp_ns": rounded(without),
        },
        "short": measured.short(),
    }
    return record
