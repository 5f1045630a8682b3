import pytest

from spice_cases import CASES, bench, corner, schematic, workdir

WINDOW = CASES / "comparator_window.spice"
FIGURES = ["idd_out_high_ua", "idd_out_low_ua"]


def window(idle, extra, level=1.2, edge_a=3e-3, edge_b=1.0):
    return corner(edge_a=edge_a, edge_b=edge_b, edge_c=1.0, level=level, idle=idle, extra=extra)


def figures(run):
    return {name: run.values[name] for name in FIGURES if name in run.values}


# unequal currents in both orders, bias current included

@pytest.mark.parametrize("idle, extra, high, low", [(20e-6, 30e-6, 60, 30), (50e-6, -30e-6, 30, 60)])
def test_currents_by_output_state(workdir, idle, extra, high, low):
    run = bench("supply", WINDOW, workdir, window(idle, extra))
    assert figures(run) == pytest.approx({"idd_out_high_ua": high, "idd_out_low_ua": low}, abs=1e-3)


# a current only in its own state

def test_out_just_under_half_the_supply_is_low(workdir):
    above = bench("supply", WINDOW, workdir / "above", window(20e-6, 30e-6, level=0.61))
    assert figures(above) == pytest.approx({"idd_out_high_ua": 60, "idd_out_low_ua": 30}, abs=1e-3)
    under = bench("supply", WINDOW, workdir / "under", window(20e-6, 30e-6, level=0.59))
    assert figures(under) == pytest.approx({"idd_out_low_ua": 30}, abs=1e-3)
    assert "no idd_out_high_ua" in under.log


def test_inverted_output_gives_no_current(workdir):
    run = bench("supply", WINDOW, workdir, window(20e-6, 30e-6, edge_a=-1.0, edge_b=3e-3))
    assert figures(run) == {}


@pytest.mark.parametrize("edge_a", [49e-3, -49e-3])
def test_a_trip_point_just_inside_the_operating_points(workdir, edge_a):
    assert sorted(figures(bench("supply", WINDOW, workdir, window(20e-6, 30e-6, edge_a=edge_a)))) == FIGURES


@pytest.mark.parametrize("edge_a", [51e-3, -51e-3])
def test_a_trip_point_just_outside_the_operating_points(workdir, edge_a):
    found = figures(bench("supply", WINDOW, workdir, window(20e-6, 30e-6, edge_a=edge_a)))
    assert list(found) == (["idd_out_low_ua"] if edge_a > 0 else ["idd_out_high_ua"])


def test_committed_schematic_prints_every_figure(workdir):
    run = bench("supply", schematic(workdir / "comparator.spice"), workdir / "run", corner())
    found = figures(run)
    assert sorted(found) == FIGURES
    assert min(found.values()) > 10
