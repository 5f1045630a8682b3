"""Preamp currents and the switching point of the decision circuit, from device tables or square-law devices."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

BISECTIONS = 32
FOLD_POINTS = 161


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
        """The gate-drain voltage at which the device, wired as a diode, carries the current."""
        return bisect(lambda v: self.id(v, v), current, 0.0, high)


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


def node_currents(diode: Part, cross: Part, high, low):
    """Currents that the copies must deliver into the high and the low node: M5 and M6 on the high node,
    M8 and M7 on the low one."""
    return diode.id(high, high) + cross.id(low, high), diode.id(low, low) + cross.id(high, low)


def effective_ratio(diode: Part, cross: Part, mirror, high, low) -> float:
    """i_om / i_op of the preamp that holds the decision nodes at high and low, with every device at its own
    drain voltage. With square-law devices, no output conductance, ideal copies and M6 and M8 off, it is
    beta_B / beta_A."""
    into_high, into_low = node_currents(diode, cross, high, low)
    return float(mirror.inverse(into_low, low) / mirror.inverse(into_high, high))


def decision_fold(diode: Part, cross: Part, mirror, i_ss: float, vdd: float, points: int = FOLD_POINTS) -> Fold:
    """Walk the state with vop high as vom rises, holding i_op + i_om = I_SS, and take the fold: the largest
    i_om / i_op along the way. A ratio that never passes 1 before the nodes meet means no hysteresis."""
    if i_ss <= 0:
        raise ModelError(f"the decision circuit needs a positive I_SS, not {i_ss:g} A")

    def total(high, low):
        into_high, into_low = node_currents(diode, cross, high, low)
        return mirror.inverse(into_high, high) + mirror.inverse(into_low, low)

    # no state needs the high node past the diode voltage of M5 alone at 4 I_SS
    ceiling = float(diode.diode_voltage(4 * i_ss, vdd))
    balanced = float(bisect(lambda v: total(v, v), i_ss, 0.0, ceiling))
    low = np.linspace(0.01, balanced, points)[:-1]
    high = bisect(lambda v: total(v, low), np.full(low.shape, i_ss), low, np.full(low.shape, ceiling))
    into_high, into_low = node_currents(diode, cross, high, low)
    ratios = mirror.inverse(into_low, low) / mirror.inverse(into_high, high)
    best = int(np.argmax(ratios))
    if ratios[best] <= 1.0:
        return Fold(1.0, balanced, balanced)
    return Fold(float(ratios[best]), float(high[best]), float(low[best]))
