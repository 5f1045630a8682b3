"""The sweep window of the DC gain testbench, found by zooming in on the transition of out."""

from __future__ import annotations

import re
from pathlib import Path

import numpy

from . import spice

BENCH = Path(__file__).resolve().parents[2] / "benches" / "dc_gain.sp"
BAND = 0.45
ENOUGH = 20


def sweep_only(deck: str) -> str:
    """The deck without its control block, so that a coarse sweep is written out instead of refused."""
    stripped, count = re.subn(r"(?ims)^\.control\s*$.*?^\.endc\s*$\n?", "", deck)
    if count != 1:
        raise spice.SpiceError(f"the DC gain testbench has {count} control blocks, not one")
    return stripped


def transition(offset, out, threshold: float) -> tuple[int, int]:
    """The last point before and the first point after the run of points that crosses threshold and lies
    inside the middle 90 % of the swing."""
    above = out > threshold
    crossings = numpy.flatnonzero(above[1:] != above[:-1])
    window = f"{offset[0] * 1e3:.6g} to {offset[-1] * 1e3:.6g} mV"
    if len(crossings) != 1:
        raise spice.SpiceError(f"out crosses vdd/2 {len(crossings)} times from {window}, where once is needed")
    low, high = out.min(), out.max()
    inside = numpy.abs(out - (low + high) / 2) < BAND * (high - low)

    # the least and the greatest of out lie outside the band, on either side of the one crossing
    start, stop = crossings[0], crossings[0] + 1
    while inside[start]:
        start -= 1
    while inside[stop]:
        stop += 1
    return start, stop


def window(cell: Path, folder: Path, corner: spice.Corner, span: float = 0.1, points: int = 200,
           passes: int = 6) -> spice.Corner:
    """The corner with center, span and step for a sweep that places at least ENOUGH points on the transition
    of out. Each pass sweeps twice the bracket of the pass before on the same count of points."""
    deck = sweep_only(BENCH.read_text())
    center, step = 0.0, 2 * span / points
    for count in range(passes):
        at = corner.changed(center=center, span=span, step=step)
        run = spice.run(deck, Path(folder) / f"pass_{count}", at, [cell], raw=True)
        waves = spice.read_raw(run.raw)
        try:
            offset = numpy.array(waves["v(vp)"]) - numpy.array(waves["v(vm)"])
            out, threshold = numpy.array(waves["v(out)"]), waves["v(vdd)"][0] / 2
        except KeyError as error:
            raise spice.SpiceError(f"{run.raw} lacks the vector {error}") from None
        start, stop = transition(offset, out, threshold)
        if stop - start - 1 >= ENOUGH:
            return at
        center, span = float(offset[start] + offset[stop]) / 2, float(offset[stop] - offset[start])
        step = 2 * span / points
    raise spice.SpiceError(f"no sweep window after {passes} passes: out still moves by {abs(out[stop] - out[start]):.3g} V "
                           f"across {(offset[stop] - offset[start]) * 1e3:.3g} mV, so it jumps or has no finite gain")
