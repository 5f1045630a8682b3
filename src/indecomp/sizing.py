"""The models of the sizing of the comparator of Nonlinear Analog Circuits, section 27.1, read from gm/ID tables:
V_SPH of equation (27.6) with an effective ratio, the offset model, and the cross-coupled width for a least V_SPH.
The search that uses them is indecomp.search."""

from __future__ import annotations

import functools
import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import gmid, spice
from .comparator import Comparator
from .devices import Mos
from .hysteresis import Decision, Mirror, Part, Shifted, bisect, ceiling, decision_fold, ratio_at, switching_point
from .units import Quantity

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
VREFS = (0.5, 0.65, 0.85)
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"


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


# the cross-coupled fit changes only the decision devices between calls, so the preamp is solved once for each corner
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


# the buffer's tail current

TYPICAL = ("tt_0c", "tt_85c")


def buffer_tail_current(design: Comparator, kits: dict[str, Kit]) -> float:
    """The current of the buffer's tail MBT at balance, the mean of the typical corners, from the tables. The PMOS
    tail copies MB3, whose current MB2 copies from MB0 at a drain voltage of vdd less MB3's diode voltage, far from
    MB0's own, which in weak inversion moves the copy by up to 10 %. The NMOS tail copies MB0 at the drain voltage of
    the pair's common source, taken at balance with the copies' current in the decision devices. Those are taken
    with the cross-coupled pair drawn as the diodes, as the search decodes them before its fit, so that a design
    and its vector agree."""
    missing = [name for name in TYPICAL if name not in kits]
    if missing:
        raise SizingError(f"the buffer's tail current needs the tables of {', '.join(missing)}")
    currents = []
    for name in TYPICAL:
        kit = kits[name]
        ibias, bias, buffer = kit.param("ibias"), design.bias, design.buffer
        gate = float(kit.part(bias.diode).diode_voltage(ibias, kit.vdd))
        if buffer.polarity == "pmos":
            sink, mirror = kit.part(bias.sink), kit.part(bias.mirror)
            branch = ibias * (sink.w_um / sink.l_um) / (bias.diode.w_um / bias.diode.l_um)
            for _ in range(6):
                branch = float(sink.id(gate, kit.vdd - float(mirror.diode_voltage(branch, kit.vdd))))
            currents.append(branch * (buffer.tail.w_um / buffer.tail.l_um) / (bias.mirror.w_um / bias.mirror.l_um))
            continue
        tail, pair, load = kit.part(buffer.tail), kit.part(buffer.pair), kit.part(buffer.load)
        i_ss = ibias * (bias.tail.w_um / bias.tail.l_um) / (bias.diode.w_um / bias.diode.l_um)
        copy = i_ss / 2 * design.copies.w_um / design.preamp.load.w_um
        diode = kit.part(design.decision.diode)
        high = bisect(lambda v: 2 * diode.id(v, v), copy, 0.0, kit.vdd)
        current, node = float(tail.id(gate, gate)), 0.2
        for _ in range(20):
            drain = kit.vdd - float(load.diode_voltage(current / 2, kit.vdd))
            node = float(bisect(lambda v: -pair.id(high - v, np.maximum(drain - v, 1e-3), v), -current / 2, 0.0, high))
            current = float(tail.id(gate, max(node, 1e-3)))
        currents.append(current)
    return float(np.mean(currents))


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


# the fit and the offset model ask for the same design at the same corner several times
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
