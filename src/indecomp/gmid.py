"""gm/ID tables of the kit's low-voltage MOS devices, swept in ngspice at every corner of a limits file."""

from __future__ import annotations

import os
import sys
import threading
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy

from . import spice
from .devices import MODELS as KIT_MODELS

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.2, 0.3, 0.4, 0.45, 0.5, 0.6, 0.75, 1.0, 2.0)
STEP = 0.025
TOP = 1.2
VOLTAGES = tuple(round(STEP * index, 6) for index in range(round(TOP / STEP) + 1))
BODY = (0.0, 0.2, 0.4, 0.6, 0.8)
FORMAT = 2
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# every device is one finger, swept at several finger widths, because the narrow-width shift and the
# drain and source areas that the kit subcircuit derives from w and ng depend on the finger. At 0.3 um
# the current per width differs from a 1 um finger by several percent, and by corner
WIDTHS = (0.15, 0.3, 0.6, 1.0, 2.0, 5.0)

# PSP op values that make each quantity. Its cgg and cdd cover the intrinsic channel only, so the
# overlaps (cgsol, cgdol, lp_cgbov) and the drain junction that the kit subcircuit sizes from ad and pd
# (cjd) are added. The sums match an ac analysis, except that the ac drain capacitance also holds
# gm * rg * cgd through the kit's gate resistance, up to 6 % at 0.13 um in strong inversion.
# id is the channel current, without junction and gate leakage
PARTS = {
    "id": ("ids",),
    "gm": ("gm",),
    "gds": ("gds",),
    "gmb": ("gmb",),
    "cgg": ("cgg", "cgsol", "cgdol", "lp_cgbov"),
    "cdd": ("cdd", "cgdol", "cjd"),
}
QUANTITIES = tuple(PARTS)
OP_NAMES = tuple(dict.fromkeys(name for parts in PARTS.values() for name in parts))

# interpolated as log(value) along vgs and vsb, because they grow exponentially in weak inversion.
# Halfway between grid points this keeps id and gm within 2 % wherever vds is 0.1 V or more, where
# linear interpolation is up to 27 % off. Below vds of 25 mV they can still be 20 % off, and so can gds
# where the device leaves the linear region
EXPONENTIAL = ("id", "gm", "gds", "gmb")

# a voltage this close to the edge of the grid counts as on it
EDGE = 1e-9


class GmidError(RuntimeError):
    """A gm/ID table that can't be built or read, or a look-up outside it."""


def thermal_voltage(temp: float) -> float:
    """kT/q in V at a temperature in C."""
    return BOLTZMANN * (temp + 273.15) / CHARGE


# sweep deck

def instance(model: str, length_index: int, width_index: int, body_index: int) -> str:
    return f"n.xm{length_index}_{width_index}_{body_index}.n{model}"


def deck(model: str, lengths: tuple[float, ...]) -> str:
    """Every length, finger width and body bias as its own device on shared gate and drain nodes, under one
    nested dc sweep."""
    polarity = KIT_MODELS[model]["polarity"]
    # the PMOS sources are turned round, so both sweeps run from 0 to TOP
    if polarity == "n":
        lines = [f"gm/ID sweep of {model}", "vd d 0 0", "vg g 0 0"]
    else:
        lines = [f"gm/ID sweep of {model}", "vd 0 d 0", "vg 0 g 0"]
    saves = ["v(d)", "v(g)"]
    for body_index, vsb in enumerate(BODY):
        bulk = -vsb if polarity == "n" else vsb
        lines.append(f"vb{body_index} b{body_index} 0 {bulk:g}")
        for length_index, length in enumerate(lengths):
            for width_index, width in enumerate(WIDTHS):
                lines.append(f"xm{length_index}_{width_index}_{body_index} d g 0 b{body_index} {model} "
                             f"w={width:g}u l={length:g}u ng=1")
                saves += [f"@{instance(model, length_index, width_index, body_index)}[{name}]" for name in OP_NAMES]
    sweep = f"{VOLTAGES[0]:g} {VOLTAGES[-1]:g} {STEP:g}"
    # one save line a device, because ngspice drops the tail of a very long line
    lines += [".control", "save " + " ".join(saves[:2])]
    lines += ["save " + " ".join(saves[start:start + len(OP_NAMES)]) for start in range(2, len(saves), len(OP_NAMES))]
    lines += [f"dc vd {sweep} vg {sweep}", ".endc"]
    return "\n".join(lines) + "\n"


def vectors(path: Path) -> dict[str, numpy.ndarray]:
    """The raw file's vectors, with the i() and v() that ngspice puts round some @ names taken off."""
    found = {}
    for name, values in spice.read_raw(path).items():
        if name[:2] in ("i(", "v(") and name[2:3] == "@" and name.endswith(")"):
            name = name[2:-1]
        found[name] = numpy.array(values)
    return found


def sweep(model: str, corner: spice.Corner, lengths: tuple[float, ...], folder: Path) -> dict[str, numpy.ndarray]:
    """One run of the deck at a corner, as arrays of (length, finger width, vgs, vds, vsb) per um of width."""
    try:
        result = spice.run(deck(model, lengths), folder, corner, raw=True)
        found = vectors(result.raw)
    except spice.SpiceError as error:
        raise GmidError(f"{model} at {corner.name}: {error}") from None
    count = len(VOLTAGES)

    # grid check
    # the drain source is swept inside the gate source, so a row is one vgs
    polarity = KIT_MODELS[model]["polarity"]
    sign = 1.0 if polarity == "n" else -1.0
    for node, axis in (("v(d)", 1), ("v(g)", 0)):
        if node not in found or found[node].size != count * count:
            raise GmidError(f"{model} at {corner.name}: the sweep gave no {node} of {count} x {count} points; "
                            f"see {folder / 'run.log'}")
        swept = sign * found[node].reshape(count, count)
        expected = numpy.expand_dims(numpy.array(VOLTAGES), 1 - axis)
        if numpy.abs(swept - expected).max() > EDGE:
            raise GmidError(f"{model} at {corner.name}: {node} strays from the grid of {STEP} V steps")

    # op values to quantities
    shape = (len(lengths), len(WIDTHS), count, count, len(BODY))
    table = {name: numpy.zeros(shape) for name in QUANTITIES}
    for length_index in range(len(lengths)):
        for width_index, width in enumerate(WIDTHS):
            for body_index in range(len(BODY)):
                device = instance(model, length_index, width_index, body_index)
                for quantity, parts in PARTS.items():
                    total = numpy.zeros(count * count)
                    for part in parts:
                        key = f"@{device}[{part}]"
                        if key not in found:
                            raise GmidError(f"{model} at {corner.name}: the raw file lacks {key}")
                        total += found[key]
                    table[quantity][length_index, width_index, :, :, body_index] = total.reshape(count, count) / width
    for quantity, values in table.items():
        if not numpy.isfinite(values).all():
            raise GmidError(f"{model} at {corner.name}: {quantity} is not finite at every point")
    return table


def save_atomic(path: Path, arrays: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    try:
        with open(temporary, "wb") as handle:
            numpy.savez_compressed(handle, **arrays)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def table_path(folder: str | Path, model: str, corner: str) -> Path:
    return Path(folder) / f"{model}_{corner}.npz"


def build_one(model: str, corner: spice.Corner, lengths: tuple[float, ...], folder: Path) -> Path:
    work = folder / "work" / f"{model}_{corner.name}"
    table = sweep(model, corner, lengths, work)
    record = {
        "format": numpy.array(FORMAT),
        "model": numpy.array(model),
        "polarity": numpy.array(KIT_MODELS[model]["polarity"]),
        "corner": numpy.array(corner.name),
        "process": numpy.array(corner.process),
        "temp": numpy.array(corner.temp),
        "widths": numpy.array(WIDTHS),
        "library": numpy.array(spice.model_lines(corner.process)[0]),
        "parts": numpy.array([f"{name} = {' + '.join(parts)}" for name, parts in PARTS.items()]),
        "lengths": numpy.array(lengths),
        "vgs": numpy.array(VOLTAGES),
        "vds": numpy.array(VOLTAGES),
        "vsb": numpy.array(BODY),
    }
    path = table_path(folder, model, corner.name)
    save_atomic(path, record | table)
    (work / "run.raw").unlink(missing_ok=True)
    return path


def build(limits: str | Path, folder: str | Path = "build/gmid", lengths: tuple[float, ...] = LENGTHS, workers: int = 4,
          models: tuple[str, ...] = MODELS, corners: tuple[str, ...] | None = None) -> list[Path]:
    """A table for every model at every corner of the limits file, or at the named corners only."""
    try:
        found = spice.corners(limits)
    except spice.SpiceError as error:
        raise GmidError(str(error)) from None
    if corners is not None:
        missing = [name for name in corners if name not in found]
        if missing:
            raise GmidError(f"{limits}: no corner {', '.join(missing)}; it has {', '.join(found)}")
        found = {name: found[name] for name in corners}
    for model in models:
        if model not in MODELS:
            raise GmidError(f"{model} is not a device these tables sweep; use {' or '.join(MODELS)}")
    lengths = tuple(sorted(float(length) for length in lengths))
    if not lengths or lengths[0] <= 0 or any(b - a < 1e-6 for a, b in zip(lengths, lengths[1:])):
        raise GmidError(f"lengths {list(lengths)} um must be positive and distinct")
    if workers < 1:
        raise GmidError(f"workers must be 1 or more, not {workers}")

    folder = Path(folder)
    jobs = [(model, corner) for corner in found.values() for model in models]
    paths, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(build_one, model, corner, lengths, folder): (model, corner) for model, corner in jobs}
        for done, future in enumerate(as_completed(pending), 1):
            try:
                paths[pending[future]] = future.result()
            except GmidError as error:
                failures.append(str(error))
            print(f"gmid: {done} of {len(jobs)} tables", file=sys.stderr, flush=True)
    if failures:
        raise GmidError(f"{len(failures)} of {len(jobs)} tables failed: " + "; ".join(failures))
    return [paths[job] for job in jobs]


# reader

def locate(grid: numpy.ndarray, values: numpy.ndarray, name: str) -> tuple[numpy.ndarray, numpy.ndarray]:
    """The cell of each value on the grid and its fraction across it. Off the grid is an error."""
    low, high = grid[0], grid[-1]
    outside = ~((values >= low - EDGE) & (values <= high + EDGE))
    if outside.any():
        first = values[outside].flat[0]
        raise GmidError(f"{name} {first:g} V lies outside the swept {low:g} to {high:g} V "
                        f"({int(outside.sum())} of {values.size} values)")
    if grid.size == 1:
        return numpy.zeros(values.shape, dtype=int), numpy.zeros(values.shape)
    index = numpy.clip(numpy.searchsorted(grid, values, side="right") - 1, 0, grid.size - 2)
    fraction = numpy.clip((values - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0)
    return index, fraction


def blend(low, high, fraction, exponential: bool):
    """Linear between low and high, or geometric where asked and both are positive."""
    result = (1 - fraction) * low + fraction * high
    if exponential:
        positive = (low > 0) & (high > 0)
        base = numpy.where(positive, low, 1.0)
        result = numpy.where(positive, base * (numpy.where(positive, high, 1.0) / base) ** fraction, result)
    return result


class Table:
    """One device at one corner. Voltages are magnitudes (vsg, vsd and vbs for PMOS), and every quantity is per um
    of width with id positive."""

    def __init__(self, path: Path, arrays: dict):
        self.path = path
        self.model = str(arrays["model"])
        self.corner = str(arrays["corner"])
        self.process = str(arrays["process"])
        self.temp = float(arrays["temp"])
        self.polarity = str(arrays["polarity"])
        self.widths = tuple(float(width) for width in arrays["widths"])
        self.library = str(arrays["library"])
        self.lengths = tuple(float(length) for length in arrays["lengths"])
        self.grid = {name: numpy.asarray(arrays[name], dtype=float) for name in ("vgs", "vds", "vsb")}
        self.data = {name: numpy.asarray(arrays[name], dtype=float) for name in QUANTITIES}

    def length_index(self, l_um: float) -> int:
        if numpy.ndim(l_um) != 0:
            raise GmidError(f"{self.model}: give one length at a time, not {l_um!r}")
        for index, length in enumerate(self.lengths):
            if abs(length - float(l_um)) <= 1e-6:
                return index
        raise GmidError(f"{self.model} at {self.corner}: length {float(l_um):g} um was not swept; "
                        f"the table has {', '.join(f'{length:g}' for length in self.lengths)} um")

    def finger_weights(self, finger: float) -> list[tuple[int, float]]:
        """The swept finger widths either side of a finger and their weights, linear in 1/width."""
        if numpy.ndim(finger) != 0:
            raise GmidError(f"{self.model}: give one finger width at a time, not {numpy.asarray(finger).tolist()}")
        if not self.widths[0] - 1e-6 <= float(finger) <= self.widths[-1] + 1e-6:
            raise GmidError(f"{self.model} at {self.corner}: finger width {float(finger)!r} um lies outside the swept "
                            f"{self.widths[0]:g} to {self.widths[-1]:g} um")
        finger = min(max(float(finger), self.widths[0]), self.widths[-1])
        index = min(int(numpy.searchsorted(self.widths, finger, side="right")) - 1, len(self.widths) - 2)
        narrow, wide = self.widths[index], self.widths[index + 1]
        fraction = (1 / narrow - 1 / finger) / (1 / narrow - 1 / wide)
        return [(index, 1 - fraction), (index + 1, fraction)]

    def slices(self, name: str, l_um: float, vds, vsb, finger: float = 1.0):
        """The quantity interpolated in finger width, vds and vsb at every vgs of the grid, one row per query point."""
        by_width = self.data[name][self.length_index(l_um)]
        drain, body = numpy.broadcast_arrays(numpy.asarray(vds, dtype=float), numpy.asarray(vsb, dtype=float))
        drain, body = drain.ravel(), body.ravel()
        j, u = locate(self.grid["vds"], drain, "vds")
        k, s = locate(self.grid["vsb"], body, "vsb")
        j1 = numpy.minimum(j + 1, self.grid["vds"].size - 1)
        k1 = numpy.minimum(k + 1, self.grid["vsb"].size - 1)
        u = u[:, None]
        rows = 0.0
        for index, weight in self.finger_weights(finger):
            data = by_width[index]
            near = (1 - u) * data[:, j, k].T + u * data[:, j1, k].T
            far = (1 - u) * data[:, j, k1].T + u * data[:, j1, k1].T
            rows = rows + weight * blend(near, far, s[:, None], name in EXPONENTIAL)
        return rows

    def value(self, name: str, l_um: float, vgs, vds, vsb=0.0, finger: float = 1.0):
        """A quantity per um of width, interpolated in vgs, vds and vsb. It is linear in vds, and so are cgg and
        cdd throughout, while id, gm, gds and gmb follow log(value) in vgs and vsb where both neighbours are
        positive."""
        if name not in QUANTITIES:
            raise GmidError(f"{name!r} is none of {', '.join(QUANTITIES)}")
        self.length_index(l_um)
        shape = numpy.broadcast_shapes(numpy.shape(vgs), numpy.shape(vds), numpy.shape(vsb))
        gate, drain, body = (numpy.broadcast_to(numpy.asarray(value, dtype=float), shape).ravel()
                             for value in (vgs, vds, vsb))
        i, t = locate(self.grid["vgs"], gate, "vgs")
        j, u = locate(self.grid["vds"], drain, "vds")
        k, s = locate(self.grid["vsb"], body, "vsb")
        i1 = numpy.minimum(i + 1, self.grid["vgs"].size - 1)
        j1 = numpy.minimum(j + 1, self.grid["vds"].size - 1)
        k1 = numpy.minimum(k + 1, self.grid["vsb"].size - 1)
        exponential = name in EXPONENTIAL
        by_width = self.data[name][self.length_index(l_um)]

        # the same order as slices(): vds, then vsb, then vgs, so that vgs() inverts exactly this
        result = 0.0
        for index, weight in self.finger_weights(finger):
            data = by_width[index]
            columns = []
            for gates in (i, i1):
                near = (1 - u) * data[gates, j, k] + u * data[gates, j1, k]
                far = (1 - u) * data[gates, j, k1] + u * data[gates, j1, k1]
                columns.append(blend(near, far, s, exponential))
            result = result + weight * blend(columns[0], columns[1], t, exponential)
        return float(result[0]) if shape == () else result.reshape(shape)

    def vgs(self, id_per_um, l_um: float, vds, vsb=0.0, finger: float = 1.0):
        """The vgs at which value('id', ...) gives id_per_um, by inverting its interpolation exactly."""
        shape = numpy.broadcast_shapes(numpy.shape(id_per_um), numpy.shape(vds), numpy.shape(vsb))
        target, drain, body = (numpy.broadcast_to(numpy.asarray(value, dtype=float), shape).ravel()
                               for value in (id_per_um, vds, vsb))
        self.length_index(l_um)
        if not (target > 0).all():
            raise GmidError(f"{self.model}: id must be positive, not {target[~(target > 0)][0]:g} A/um")
        if not (drain > EDGE).all():
            raise GmidError(f"{self.model}: vds must be above 0 V, where id is monotone in vgs")
        rows = self.slices("id", l_um, drain, body, finger)
        gates = self.grid["vgs"]
        outside = ~((target >= rows[:, 0]) & (target <= rows[:, -1]))
        if outside.any():
            point = int(numpy.argmax(outside))
            raise GmidError(f"{self.model} at {self.corner}: id {target[point]:g} A/um lies outside "
                            f"{rows[point, 0]:g} to {rows[point, -1]:g} A/um at l {l_um:g} um, "
                            f"vds {drain[point]:g} V, vsb {body[point]:g} V")
        falling = ~(numpy.diff(rows, axis=1) > 0).all(axis=1)
        if falling.any():
            point = int(numpy.argmax(falling))
            raise GmidError(f"{self.model} at {self.corner}: id does not rise with vgs at every step at "
                            f"l {l_um:g} um, vds {drain[point]:g} V, vsb {body[point]:g} V")
        index = numpy.clip((rows <= target[:, None]).sum(axis=1) - 1, 0, gates.size - 2)
        points = numpy.arange(target.size)
        low, high = rows[points, index], rows[points, index + 1]
        fraction = (target - low) / (high - low)
        positive = low > 0
        fraction[positive] = (numpy.log(target[positive] / low[positive])
                              / numpy.log(high[positive] / low[positive]))
        result = gates[index] + fraction * (gates[index + 1] - gates[index])
        return float(result[0]) if shape == () else result.reshape(shape)


REQUIRED = ("format", "model", "polarity", "corner", "process", "temp", "widths", "library", "lengths", "vgs", "vds",
            "vsb", *QUANTITIES)


def load(model: str, corner: str, folder: str | Path = "build/gmid") -> Table:
    path = table_path(folder, model, corner)
    if not path.is_file():
        raise GmidError(f"{path}: no such table; build it with indecomp gmid")
    try:
        with numpy.load(path, allow_pickle=False) as archive:
            if not isinstance(archive, numpy.lib.npyio.NpzFile):
                raise GmidError(f"{path}: a single array, not a table archive")
            if "format" in archive.files and archive["format"].shape == () and int(archive["format"]) != FORMAT:
                raise GmidError(f"{path}: table format {int(archive['format'])}, this reader takes {FORMAT}")
            missing = [name for name in REQUIRED if name not in archive.files]
            if missing:
                raise GmidError(f"{path}: the table lacks {', '.join(missing)}")
            arrays = {name: archive[name] for name in REQUIRED}
    except GmidError:
        raise
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise GmidError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None

    if int(arrays["format"]) != FORMAT:
        raise GmidError(f"{path}: table format {int(arrays['format'])}, this reader takes {FORMAT}")
    for name, value in (("model", model), ("corner", corner)):
        if str(arrays[name]) != value:
            raise GmidError(f"{path}: the table was recorded for {name} {arrays[name]}, not {value}")
    if str(arrays["polarity"]) != KIT_MODELS.get(model, {}).get("polarity"):
        raise GmidError(f"{path}: polarity {arrays['polarity']} does not fit {model}")
    for name in ("lengths", "widths", "vgs", "vds", "vsb"):
        grid = arrays[name]
        if grid.ndim != 1 or grid.size == 0 or not numpy.isfinite(grid).all() or (numpy.diff(grid) <= 0).any():
            raise GmidError(f"{path}: the {name} grid is not a rising list of numbers")
    shape = tuple(arrays[name].size for name in ("lengths", "widths", "vgs", "vds", "vsb"))
    for name in QUANTITIES:
        if arrays[name].shape != shape:
            raise GmidError(f"{path}: {name} has shape {arrays[name].shape}, the grids give {shape}")
        if not numpy.isfinite(arrays[name]).all():
            raise GmidError(f"{path}: {name} is not finite at every point")
    return Table(path, arrays)
