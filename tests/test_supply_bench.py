import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from indecomp import spice
from spice_cases import BENCHES, CASES, DUT, LIMITS, bench, corner, extracted, schematic, workdir  # noqa: F401

WINDOW = CASES / "comparator_window.spice"
PEAKS = CASES / "comparator_peaks.spice"
BEFORE = CASES / "comparator_before_supply.json"
FIGURES = ["idd_out_high_at_mv", "idd_out_high_ua", "idd_out_low_at_mv", "idd_out_low_ua"]
TRIP_FIGURES = ["hysteresis_mv", "offset_mv", "trip_fall_mv", "trip_rise_mv"]
# ibias and the idle current of the peaks stand-in
BASE_UA = 50
# vp - vm with vp at 0 V and at vdd at tt_0c, where vref is 0.65 V
BOTTOM_MV, TOP_MV = -650, 550

PLAIN_SWEEP = "plain up sweep of vp\n" + DUT + ".dc vvp {vref - 0.15} {vref + 0.15} 0.1m\n"


def window(idle, extra, level=1.2, edge_a=3e-3, edge_b=1.0):
    return corner(edge_a=edge_a, edge_b=edge_b, edge_c=1.0, level=level, idle=idle, extra=extra)


def peaks(low=(), high=(), bottom=0, top=0):
    """The peaks stand-in with its loop at about +-17.3 mV and up to two tents on each side, each given as
    (height in uA, vp - vm in mV), and the currents near the rails in uA."""
    settings = {"center": 0, "width": 20e-3, "idle": 40e-6, "bottom": bottom * 1e-6, "top": top * 1e-6}
    for side, tents in (("low", low), ("high", high)):
        tents = list(tents) + [(0, 0)] * (2 - len(tents))
        for name, (height, at) in zip("ab", tents):
            settings |= {f"{side}_{name}": height * 1e-6, f"{side}_{name}_at": at * 1e-3}
    return corner(**settings)


def figures(run):
    return {name: run.values[name] for name in FIGURES if name in run.values}


def supply(place, cell, at):
    return figures(bench("supply", cell, place, at))


def result(high, high_at, low, low_at):
    return {"idd_out_high_ua": high, "idd_out_high_at_mv": high_at, "idd_out_low_ua": low, "idd_out_low_at_mv": low_at}


def limit(name):
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}[name]["max"]


# the decks

def test_decks_are_the_output_of_their_script(tmp_path):
    (tmp_path / "benches").mkdir()
    done = subprocess.run([sys.executable, str(BENCHES / "sweep_decks.py")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in ("trip.sp", "supply.sp"):
        assert (tmp_path / "benches" / name).read_text() == (BENCHES / name).read_text(), name


# unequal currents in both orders, bias current included

@pytest.mark.parametrize("idle, extra, high, low", [(20e-6, 30e-6, 60, 30), (50e-6, -30e-6, 30, 60)])
def test_currents_by_output_state(workdir, idle, extra, high, low):
    found = supply(workdir, WINDOW, window(idle, extra))
    assert (found["idd_out_high_ua"], found["idd_out_low_ua"]) == pytest.approx((high, low), abs=1e-3)


# peaks inside the loop, on the branch where out keeps its old state

@pytest.mark.parametrize("total, within", [(150.0, True), (150.01, False)])
@pytest.mark.parametrize("side, at", [("low", 8), ("high", -8)])
def test_a_peak_inside_the_loop_at_the_limit(workdir, total, within, side, at):
    run = bench("supply", PEAKS, workdir, peaks(**{side: [(total - BASE_UA, at)]}))
    found = figures(run)
    assert found[f"idd_out_{side}_ua"] == pytest.approx(total, abs=1e-4)
    assert found[f"idd_out_{side}_at_mv"] == pytest.approx(at, abs=1e-6)
    assert (found[f"idd_out_{side}_ua"] <= limit(f"supply_out_{side}")) == within
    assert run.values["trip_rise_mv"] > abs(at) and run.values["trip_fall_mv"] < -abs(at)


@pytest.mark.parametrize("first, second", [(60, 70), (70, 60)])
@pytest.mark.parametrize("side, sign", [("low", 1), ("high", -1)], ids=["up", "down"])
def test_the_larger_of_two_peaks_on_one_branch(workdir, first, second, side, sign):
    found = supply(workdir, PEAKS, peaks(**{side: [(first, 5 * sign), (second, 12 * sign)]}))
    larger_at = 5 * sign if first > second else 12 * sign
    assert found[f"idd_out_{side}_ua"] == pytest.approx(BASE_UA + max(first, second), abs=1e-4)
    assert found[f"idd_out_{side}_at_mv"] == pytest.approx(larger_at, abs=1e-6)


@pytest.mark.parametrize("low, high", [(90, 60), (60, 90)])
def test_each_state_keeps_its_own_peak(workdir, low, high):
    found = supply(workdir, PEAKS, peaks(low=[(low, 8)], high=[(high, -8)]))
    assert found == pytest.approx(result(BASE_UA + high, -8, BASE_UA + low, 8), abs=1e-4)


# the rest levels of the delay bench (DR42)

@pytest.mark.parametrize("rail", ["bottom", "top"])
def test_the_largest_current_only_at_a_rest_level(workdir, rail):
    found = supply(workdir, PEAKS, peaks(**{rail: 30}))
    if rail == "top":
        assert found["idd_out_high_ua"] == pytest.approx(BASE_UA + 30, abs=1e-4)
        assert found["idd_out_high_at_mv"] == pytest.approx(TOP_MV, abs=1e-6)
        assert found["idd_out_low_ua"] == pytest.approx(BASE_UA, abs=1e-4)
    else:
        assert found["idd_out_low_ua"] == pytest.approx(BASE_UA + 30, abs=1e-4)
        assert found["idd_out_low_at_mv"] == pytest.approx(BOTTOM_MV, abs=1e-6)
        assert found["idd_out_high_ua"] == pytest.approx(BASE_UA, abs=1e-4)


@pytest.mark.parametrize("rest, peak", [(80, 60), (60, 80)])
@pytest.mark.parametrize("rail, side, at, rail_mv", [("top", "high", -8, TOP_MV), ("bottom", "low", 8, BOTTOM_MV)])
def test_rest_level_against_the_sweeps(workdir, rest, peak, rail, side, at, rail_mv):
    found = supply(workdir, PEAKS, peaks(**{rail: rest, side: [(peak, at)]}))
    assert found[f"idd_out_{side}_ua"] == pytest.approx(BASE_UA + max(rest, peak), abs=1e-4)
    assert found[f"idd_out_{side}_at_mv"] == pytest.approx(rail_mv if rest > peak else at, abs=1e-6)


# a current only in its own state

def test_out_just_under_half_the_supply_is_low(workdir):
    above = supply(workdir / "above", WINDOW, window(20e-6, 30e-6, level=0.61))
    assert (above["idd_out_high_ua"], above["idd_out_low_ua"]) == pytest.approx((60, 30), abs=1e-3)
    with pytest.raises(spice.SpiceError, match="out must be both high and low on the sweeps"):
        bench("supply", WINDOW, workdir / "under", window(20e-6, 30e-6, level=0.59))


def test_inverted_output_keeps_currents_by_the_state_of_out(workdir):
    run = bench("supply", WINDOW, workdir, window(20e-6, 30e-6, edge_a=-1.0, edge_b=3e-3))
    assert (run.values["idd_out_high_ua"], run.values["idd_out_low_ua"]) == pytest.approx((60, 30), abs=1e-3)
    assert "no trip figures" in run.log


# the ends of the sweeps

@pytest.mark.parametrize("edge_a", [149.5e-3, -149.5e-3])
def test_a_trip_point_just_inside_the_sweeps(workdir, edge_a):
    assert sorted(supply(workdir, WINDOW, window(20e-6, 30e-6, edge_a=edge_a))) == FIGURES


@pytest.mark.parametrize("edge_a, state", [(150.5e-3, "0 of"), (-150.5e-3, "1681 of")])
def test_out_in_one_state_over_the_sweeps_fails(workdir, edge_a, state):
    # out still switches at vp = 0 V or at vdd, which must not stand in for the sweeps
    with pytest.raises(spice.SpiceError, match=f"Error: out must be both high and low on the sweeps but it is high at {state}"):
        bench("supply", WINDOW, workdir, window(20e-6, 30e-6, edge_a=edge_a))
    assert "idd_out" not in (workdir / "run.log").read_text()


def test_a_cell_with_other_ports_fails(workdir):
    with pytest.raises(spice.SpiceError, match="Too many parameters for subcircuit"):
        bench("supply", CASES / "comparator_three_ports.spice", workdir / "run", corner())


# second simulation on an extracted netlist

def test_against_a_plain_sweep_of_the_extraction(workdir, tmp_path):
    """The design before this bench, extracted, at ff_85c with vref 0.85 V, where its largest current flows inside
    the loop with out still low."""
    full = extracted(BEFORE, tmp_path)

    at = corner("ff_85c", vref=0.85)
    with ThreadPoolExecutor(3) as pool:
        supply_run = pool.submit(bench, "supply", full, workdir / "supply", at)
        trip_run = pool.submit(bench, "trip", full, workdir / "trip", at)
        plain_run = pool.submit(spice.run, PLAIN_SWEEP, workdir / "plain", at, [full], raw=True)
    found, trip, plain = supply_run.result(), trip_run.result(), plain_run.result()

    waves = spice.read_raw(plain.raw)
    low = numpy.array(waves["v(out)"]) < at.vdd / 2
    idd = -numpy.array(waves["i(vsupply)"])[low] * 1e6
    offset = (numpy.array(waves["v(vp)"]) - 0.85)[low] * 1e3
    assert found.figure("idd_out_low_ua") == pytest.approx(idd.max(), abs=0.1)
    assert found.figure("idd_out_low_at_mv") == pytest.approx(offset[idd.argmax()], abs=0.05)
    assert found.figure("idd_out_low_ua") == pytest.approx(155.3, abs=0.5)
    assert found.figure("hysteresis_mv") == trip.figure("hysteresis_mv")


def test_committed_schematic_prints_every_figure(workdir):
    run = bench("supply", schematic(workdir / "comparator.spice"), workdir / "run", corner())
    assert sorted(figures(run)) == FIGURES
    assert sorted(name for name in TRIP_FIGURES if name in run.values) == TRIP_FIGURES
    assert min(run.values["idd_out_high_ua"], run.values["idd_out_low_ua"]) > 10
