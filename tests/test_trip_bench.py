import numpy
import pytest

from indecomp import spice
from indecomp.comparator import Comparator
from spice_cases import CASES, DESIGN, bench, corner, jumps, netlist, schematic, widened, workdir

WINDOW = CASES / "comparator_window.spice"
LATCH = CASES / "comparator_latch.spice"
FIGURES = ["hysteresis_mv", "offset_mv", "trip_fall_mv", "trip_rise_mv"]


def window(edge_a, edge_b=1.0, edge_c=1.0, level=1.2):
    return corner(edge_a=edge_a, edge_b=edge_b, edge_c=edge_c, level=level, idle=0, extra=0)


def figures(run):
    return {name: run.values[name] for name in FIGURES if name in run.values}


def fold(width):
    """Where the latch stand-in of loop gain 1000 width leaves its branch, measured from its center in mV."""
    stay = numpy.sqrt(1 - 1 / (1e3 * width))
    return (width * stay - numpy.arctanh(stay) / 1e3) * 1e3


# the sweep

def test_sweep_grid(workdir):
    run = bench("trip", WINDOW, workdir, window(3e-3), raw=True)
    waves = spice.read_raw(run.raw)
    offset = (numpy.array(waves["v(vp)"]) - numpy.array(waves["v(vm)"])) * 1000
    turn = len(offset) // 2
    assert len(offset) == 2 * turn + 1
    assert offset[0] == pytest.approx(-150) and offset[turn] == pytest.approx(150) and offset[-1] == pytest.approx(-150)
    steps = numpy.diff(offset[:turn + 1])
    fine = numpy.abs(offset[:turn] + steps / 2) < 30
    assert steps[fine] == pytest.approx(0.1, abs=1e-6)
    assert steps[~fine] == pytest.approx(1.0, abs=1e-6)
    assert numpy.diff(offset[turn:]) == pytest.approx(-steps[::-1], abs=1e-6)


# figures

def test_comparator_without_hysteresis(workdir):
    run = bench("trip", WINDOW, workdir, window(3e-3))
    assert figures(run) == pytest.approx({"trip_rise_mv": 3.0, "trip_fall_mv": 3.0, "hysteresis_mv": 0, "offset_mv": 3.0},
                                         abs=0.1)


@pytest.mark.parametrize("center", [4e-3, -4e-3])
def test_trip_points_either_side_of_an_offset(workdir, center):
    run = bench("trip", LATCH, workdir, corner(center=center, width=8e-3))
    found = figures(run)
    assert found["trip_rise_mv"] == pytest.approx(center * 1e3 + fold(8e-3), abs=0.1)
    assert found["trip_fall_mv"] == pytest.approx(center * 1e3 - fold(8e-3), abs=0.1)
    assert found["hysteresis_mv"] == pytest.approx((found["trip_rise_mv"] - found["trip_fall_mv"]) / 2)
    assert found["offset_mv"] == pytest.approx(center * 1e3, abs=0.05)


# no figures unless each sweep starts in its state and jumps once (DR7)

@pytest.mark.parametrize("edges", [(3e-3, 3.2e-3, 3.4e-3), (-1.0, 3e-3, 1.0)], ids=["chatter", "inverted"])
def test_no_figures_from_a_wrong_sweep(workdir, edges):
    run = bench("trip", WINDOW, workdir, window(*edges))
    assert figures(run) == {}
    assert "no trip figures" in run.log


def test_out_just_under_half_the_supply_is_low(workdir):
    assert figures(bench("trip", WINDOW, workdir / "above", window(3e-3, level=0.61)))
    assert figures(bench("trip", WINDOW, workdir / "under", window(3e-3, level=0.59))) == {}


def test_wide_loop_of_a_stand_in(workdir):
    run = bench("trip", LATCH, workdir / "whole", corner(center=0, width=50e-3))
    assert fold(50e-3) > 45
    assert figures(run)["trip_rise_mv"] == pytest.approx(fold(50e-3), abs=1)
    assert figures(run)["trip_fall_mv"] == pytest.approx(-fold(50e-3), abs=1)
    inside = bench("trip", LATCH, workdir / "inside", corner(center=0, width=50e-3, span=0.04))
    assert figures(inside) == {}


def test_wide_cross_pair(workdir):
    """The schematic with M6 and M7 widened until the trip points lie beyond 40 mV, as in the wide_cross_pair fault."""
    design = Comparator.load(DESIGN)
    for factor in (1.4, 1.8, 2.2, 2.6):
        cell = netlist(widened(design, factor), workdir / f"wide_{factor}.spice")
        run = bench("trip", cell, workdir / f"wide_{factor}", corner("tt_85c"), raw=True)
        if run.values.get("hysteresis_mv", 0) >= 40:
            break
    found = figures(run)
    assert found["trip_rise_mv"] >= 40 and found["trip_fall_mv"] <= -40, found
    assert abs(found["offset_mv"]) < 1

    # out starts low, is high at the turn and ends low, with the jumps where the figures say
    waves = spice.read_raw(run.raw)
    out, offset = numpy.array(waves["v(out)"]), (numpy.array(waves["v(vp)"]) - numpy.array(waves["v(vm)"])) * 1000
    turn = len(out) // 2
    assert out[0] < 0.6 < out[turn] and out[-1] < 0.6
    up, down = jumps(out, 0.6)
    assert up <= turn < down
    assert offset[up - 1] < found["trip_rise_mv"] < offset[up]
    assert offset[down] < found["trip_fall_mv"] < offset[down - 1]

    # a sweep that starts inside the loop prints nothing
    inside = bench("trip", cell, workdir / "inside", corner("tt_85c", span=found["trip_rise_mv"] * 0.8e-3))
    assert figures(inside) == {}


# failures

def test_a_cell_with_other_ports_fails(workdir):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        bench("trip", CASES / "comparator_three_ports.spice", workdir / "run", corner())


def test_committed_schematic_prints_every_figure(workdir):
    run = bench("trip", schematic(workdir / "comparator.spice"), workdir / "run", corner())
    assert sorted(figures(run)) == FIGURES
