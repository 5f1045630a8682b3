"""Shared pieces of the bench tests: corners, run folders, netlists and waveform crossings."""

from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from indecomp import spice
from indecomp.comparator import Comparator
from indecomp.netlist import subcircuit
from indecomp.units import length

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
DESIGN = ROOT / "designs" / "comparator.json"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
WORK = ROOT / "build" / "work" / "benches"


def corner(name: str = "tt_0c", **changes) -> spice.Corner:
    return spice.corners(LIMITS)[name].changed(**changes)


@pytest.fixture
def workdir(request):
    """A run folder of the test's own. The process id keeps two test sessions apart, and the folder is kept only
    when the test fails."""
    place = WORK / str(os.getpid()) / re.sub(r"[^\w.-]+", "_", request.node.name)
    shutil.rmtree(place, ignore_errors=True)
    failures = request.session.testsfailed
    yield place
    if request.session.testsfailed == failures:
        shutil.rmtree(place, ignore_errors=True)
        if place.parent.is_dir() and not any(place.parent.iterdir()):
            place.parent.rmdir()


def netlist(design: Comparator, place: Path) -> Path:
    place.parent.mkdir(parents=True, exist_ok=True)
    place.write_text(subcircuit(design))
    return place


def schematic(place: Path) -> Path:
    """The committed design's subcircuit, written apart from build/spice so that a view build can't change it mid-test."""
    return netlist(Comparator.load(DESIGN), place)


def widened(design: Comparator, factor: float) -> Comparator:
    """The design with the cross-coupled pair M6 and M7 widened, each finger kept on the 10 nm grid."""
    cross = design.decision.cross
    finger = round(cross.w_um / cross.ng * factor, 2)
    wide = dataclasses.replace(cross, w=length(f"{finger * cross.ng:.2f} um", "decision.cross.w"))
    return dataclasses.replace(design, decision=dataclasses.replace(design.decision, cross=wide))


# the cell between the rails, with vp and vm at vref, for decks of a test's own
DUT = """vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
vvp vp 0 {vref}
xdut vp vm out ibias vdd 0 comparator
"""


def extracted(design: Path, folder: Path) -> Path:
    """The design laid out by the generator and extracted with parasitics by signoff, into folder."""
    from indecomp.cli import build_layout
    gds, config = folder / "comparator.gds", folder / "extract.toml"
    build_layout(design, gds)
    cell = netlist(Comparator.load(design), folder / "schematic.spice")
    config.write_text("\n".join([f'include = "{LIMITS}"', "[[cell]]", 'name = "comparator"', f'layout = "{gds}"',
                                 f'schematic = "{cell}"', 'ports = "vp vm out ibias vdd vss"', 'parasitics = "rc"', ""]))
    out = folder / "extracted"
    done = subprocess.run(["signoff", "extract", str(config), "comparator", "--out", str(out), "--to", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "comparator.spice"


def bench(name: str, cell: Path, place: Path, at: spice.Corner, raw: bool = False) -> spice.Run:
    return spice.run(BENCHES / f"{name}.sp", place, at, [cell], raw=raw)


def crossing(x, y, level: float, start: float, stop: float, rising: bool) -> float | None:
    """The first x inside [start, stop] where y crosses level in the given direction, linearly interpolated."""
    x, y = numpy.asarray(x), numpy.asarray(y)
    above = y > level
    edges = numpy.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising)) + 1
    for index in edges:
        at = x[index - 1] + (x[index] - x[index - 1]) * (level - y[index - 1]) / (y[index] - y[index - 1])
        if start <= at <= stop:
            return float(at)
    return None


def jumps(y, level: float) -> list[int]:
    """Indices at which y passes level, either way."""
    above = numpy.asarray(y) > level
    return list(numpy.flatnonzero(above[1:] != above[:-1]) + 1)
