"""Preamp currents and the switching point of the decision circuit, from device tables or square-law devices."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

BISECTIONS = 28
FOLD_POINTS = 121
DIODE_POINTS = 49
DIODE_BISECTIONS = 16


class ModelError(ValueError):
    """A bias point or size that the hysteresis model can't solve."""


def bisect(function, target, low, high, iterations: int = BISECTIONS):
    """x in [low, high] with function(x) = target, for a function that rises with x. Works on arrays elementwise."""
    target = np.asarray(target, dtype=float)
    low = np.broadcast_to(np.asarray(low, dtype=float), target.shape).copy()
    high = np.broadcast_to(np.asarray(high, dtype=float), target.shape).copy()
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = function(middle) > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# preamp

def preamp_linear(delta_v, i_ss: float, g_m: float):
    """i_op and i_om of equation (27.1): each half of I_SS moved by g_m/2 times vp - vm."""
    i_op = g_m / 2 * np.asarray(delta_v, dtype=float) + i_ss / 2
    return i_op, i_ss - i_op


def preamp_large_signal(delta_v, i_ss: float, g_m: float):
    """i_op and i_om of a square-law pair with the same g_m at I_SS/2, from the difference current
    K dV sqrt(I_SS/K - dV^2/4) of OTA-Based High Frequency CMOS Multiplier and Squaring Circuit, section II,
    with K = g_m^2 / I_SS. Past the full switch of the pair all of I_SS flows in one side."""
    if i_ss <= 0 or g_m <= 0:
        raise ModelError(f"the preamp needs a positive I_SS and g_m, not {i_ss:g} A and {g_m:g} S")
    delta_v = np.asarray(delta_v, dtype=float)
    k = g_m ** 2 / i_ss
    full = math.sqrt(2 * i_ss / k)
    clipped = np.clip(delta_v, -full, full)
    difference = k * clipped * np.sqrt(np.maximum(i_ss / k - clipped ** 2 / 4, 0.0))
    difference = np.where(np.abs(delta_v) >= full, np.sign(delta_v) * i_ss, difference)
    i_op = (i_ss + difference) / 2
    return i_op, i_ss - i_op


def switching_point(i_ss: float, g_m: float, ratio: float) -> float:
    """V_SPH of equation (27.6) in volts. A ratio of 1 or less gives no hysteresis."""
    if i_ss <= 0 or g_m <= 0:
        raise ModelError(f"V_SPH needs a positive I_SS and g_m, not {i_ss:g} A and {g_m:g} S")
    if not math.isfinite(ratio) or ratio <= 0:
        raise ModelError(f"V_SPH needs a positive current ratio, not {ratio!r}")
    if ratio <= 1:
        return 0.0
    return i_ss / g_m * (ratio - 1) / (ratio + 1)


# devices

@dataclass(frozen=True)
class SquareLaw:
    """A long-channel device of the textbook: id = kp/2 (W/L) (vgs - vt)^2 (1 + lam vds) in saturation and
    kp (W/L) (vgs - vt - vds/2) vds (1 + lam vds) below it, given per um of width like a table."""

    kp: float
    vt: float
    lam: float = 0.0

    def value(self, name, l_um, vgs, vds, vsb=0.0, finger=1.0):
        if name != "id":
            raise ModelError(f"the square-law device gives only id, not {name}")
        overdrive = np.maximum(np.asarray(vgs, dtype=float) - self.vt, 0.0)
        vds = np.asarray(vds, dtype=float)
        saturated = self.kp / 2 / l_um * overdrive ** 2
        triode = self.kp / l_um * (overdrive - vds / 2) * vds
        return np.where(vds >= overdrive, saturated, triode) * (1 + self.lam * vds)


@dataclass(frozen=True)
class Part:
    """One drawn device: a table (or a square-law device) with its total width, length and finger width."""

    table: object
    w_um: float
    l_um: float
    finger_um: float = 1.0

    def value(self, name, vgs, vds, vsb=0.0):
        return self.w_um * self.table.value(name, self.l_um, vgs, vds, vsb, self.finger_um)

    def id(self, vgs, vds, vsb=0.0):
        return self.value("id", vgs, vds, vsb)

    def gate_voltage(self, current, vds, vsb=0.0, high: float = 1.2):
        """The gate voltage at which the device carries the current at the given drain voltage."""
        if hasattr(self.table, "vgs"):
            return self.table.vgs(np.asarray(current, dtype=float) / self.w_um, self.l_um, vds, vsb, self.finger_um)
        vds = np.broadcast_to(np.asarray(vds, dtype=float), np.shape(current))
        return bisect(lambda v: self.id(v, vds, vsb), current, 0.0, high)

    def diode_voltage(self, current, high: float = 1.2):
        """The gate-drain voltage at which the device, wired as a diode, carries the current. A coarse pass along the
        diode line brackets the answer, so the bisection needs fewer steps."""
        current = np.asarray(current, dtype=float)
        line = np.linspace(0.0, high, DIODE_POINTS)
        index = np.clip(np.searchsorted(self.id(line, line), current) - 1, 0, DIODE_POINTS - 2)
        return bisect(lambda v: self.id(v, v), current, line[index], line[index + 1], DIODE_BISECTIONS)


class IdealMirror:
    """Copies that deliver exactly the preamp current."""

    def forward(self, current, node):
        return np.asarray(current, dtype=float)

    def inverse(self, delivered, node):
        return np.asarray(delivered, dtype=float)


@dataclass(frozen=True)
class Mirror:
    """A PMOS diode load and its copy, whose drain sits on a decision node."""

    load: Part
    copy: Part
    vdd: float

    def forward(self, current, node):
        vsg = self.load.diode_voltage(current, self.vdd)
        return self.copy.id(vsg, self.vdd - np.asarray(node, dtype=float))

    def inverse(self, delivered, node):
        vsg = self.copy.gate_voltage(delivered, self.vdd - np.asarray(node, dtype=float), high=self.vdd)
        return self.load.id(vsg, vsg)


# decision circuit

@dataclass(frozen=True)
class Fold:
    """The switching point of the decision circuit leaving the state with vop high: the largest ratio
    i_om / i_op of the preamp currents that the state holds, and the node voltages there."""

    ratio: float
    vop: float
    vom: float


@dataclass(frozen=True)
class Decision:
    """The four devices of the decision circuit, named for a state: the diode and the cross-coupled device whose
    drains sit on the high node, then those on the low node. Leaving the state with vop high, they are M5, M6, M8
    and M7, and leaving the state with vom high, M8, M7, M5 and M6."""

    high_diode: Part
    high_cross: Part
    low_diode: Part
    low_cross: Part

    @classmethod
    def matched(cls, diode: Part, cross: Part) -> "Decision":
        return cls(diode, cross, diode, cross)

    def currents(self, high, low):
        """Currents that the copies must deliver into the high and the low node."""
        return (self.high_diode.id(high, high) + self.high_cross.id(low, high),
                self.low_diode.id(low, low) + self.low_cross.id(high, low))


def effective_ratio(decision: Decision, mirror, high, low) -> float:
    """i_low / i_high of the preamp that holds the decision nodes at high and low, with every device at its own
    drain voltage. With square-law devices, no output conductance, ideal copies and the low node's diode and the
    high node's cross-coupled device off, it is beta_B / beta_A."""
    into_high, into_low = decision.currents(high, low)
    return float(mirror.inverse(into_low, low) / mirror.inverse(into_high, high))


def ceiling(decision: Decision, i_ss: float, vdd: float) -> float:
    """A bound on the high node: no state needs it past the voltage at which its diode alone carries 4 I_SS."""
    return float(decision.high_diode.diode_voltage(4 * i_ss, vdd))


def high_node(decision: Decision, mirror, i_ss: float, low, top: float):
    """The high node that holds i_high + i_low = I_SS at each low node."""
    def total(high):
        into_high, into_low = decision.currents(high, low)
        return mirror.inverse(into_high, high) + mirror.inverse(into_low, low)

    low = np.asarray(low, dtype=float)
    return bisect(total, np.full(low.shape, i_ss), low, np.full(low.shape, top))


def ratio_at(decision: Decision, mirror, i_ss: float, vdd: float, low: float, top: float | None = None) -> float:
    """i_low / i_high along the state at one value of the low node."""
    top = ceiling(decision, i_ss, vdd) if top is None else top
    high = float(high_node(decision, mirror, i_ss, np.array([low]), top)[0])
    return effective_ratio(decision, mirror, high, low)


def decision_fold(decision: Decision, mirror, i_ss: float, vdd: float, points: int = FOLD_POINTS) -> Fold:
    """Walk the state as its low node rises, holding the sum of the preamp currents at I_SS, and take the fold: the
    largest ratio of the low side's preamp current to the high side's along the way. A ratio that never passes 1
    before the nodes meet means no hysteresis."""
    if i_ss <= 0:
        raise ModelError(f"the decision circuit needs a positive I_SS, not {i_ss:g} A")
    top = ceiling(decision, i_ss, vdd)

    def total(v):
        into_high, into_low = decision.currents(v, v)
        return mirror.inverse(into_high, v) + mirror.inverse(into_low, v)

    balanced = float(bisect(total, i_ss, 0.0, top))
    low = np.linspace(0.01, balanced, points)[:-1]
    high = high_node(decision, mirror, i_ss, low, top)
    into_high, into_low = decision.currents(high, low)
    ratios = mirror.inverse(into_low, low) / mirror.inverse(into_high, high)
    best = int(np.argmax(ratios))
    if ratios[best] <= 1.0:
        return Fold(1.0, balanced, balanced)
    return Fold(float(ratios[best]), float(high[best]), float(low[best]))


@dataclass(frozen=True)
class Shifted:
    """A table whose device has its threshold raised by shift volts and its current scaled by factor, as one draw of
    the kit's mismatch moves it. The factor scales currents and conductances, not capacitances."""

    table: object
    shift: float = 0.0
    factor: float = 1.0

    def value(self, name, l_um, vgs, vds, vsb=0.0, finger=1.0):
        value = self.table.value(name, l_um, np.maximum(np.asarray(vgs, dtype=float) - self.shift, 0.0), vds, vsb, finger)
        return value * self.factor if name in ("id", "gm", "gds", "gmb") else value

    def vgs(self, id_per_um, l_um, vds, vsb=0.0, finger=1.0):
        return self.table.vgs(np.asarray(id_per_um, dtype=float) / self.factor, l_um, vds, vsb, finger) + self.shift
