import re

import pytest

from indecomp import spice
from spice_cases import BENCHES, CASES, bench, corner, crossing, schematic, workdir

PHASE = 20e-9
RISE_STEP, HIGH_STEP, FALL_STEP, END = PHASE, 2 * PHASE, 3 * PHASE, 4 * PHASE
DELAYED = CASES / "comparator_delayed.spice"


def delayed(short, long, slow_rise, threshold=0.0):
    return corner(short_delay=short, long_delay=long, slow_rise=slow_rise, threshold=threshold)


def test_phases_match_the_deck():
    deck = (BENCHES / "delay.sp").read_text()
    assert re.search(r"(?m)^\.param phase=20n edge=100p$", deck)


# unequal delays in both orders

@pytest.mark.parametrize("slow_rise, rise, fall", [(1, 2.0, 1.2), (0, 1.2, 2.0)])
def test_rising_and_falling_delays_are_told_apart(workdir, slow_rise, rise, fall):
    run = bench("delay", DELAYED, workdir, delayed(1.2e-9, 2e-9, slow_rise))
    assert run.figure("tpd_rise_ns") == pytest.approx(rise, abs=0.01)
    assert run.figure("tpd_fall_ns") == pytest.approx(fall, abs=0.01)


# each measure inside its own phase (DR6)

@pytest.mark.parametrize("slow_rise", [1, 0])
def test_an_edge_just_inside_its_phase_is_measured(workdir, slow_rise):
    run = bench("delay", DELAYED, workdir, delayed(1e-9, 19.5e-9, slow_rise))
    slow = "tpd_rise_ns" if slow_rise else "tpd_fall_ns"
    assert run.figure(slow) == pytest.approx(19.5, abs=0.01)


def test_a_rising_edge_just_past_its_phase_is_missing(workdir):
    run = bench("delay", DELAYED, workdir, delayed(1e-9, 20.5e-9, 1), raw=True)
    assert run.failed == ["tpd_rise_ns"]
    assert run.figure("tpd_fall_ns") == pytest.approx(1.0, abs=0.01)

    # the late edge is there, in the phase that steps vp to vdd
    waves = spice.read_raw(run.raw)
    late = crossing(waves["time"], waves["v(out)"], 0.6, RISE_STEP, FALL_STEP, rising=True)
    assert HIGH_STEP < late < HIGH_STEP + 1e-9


def test_a_falling_edge_just_past_the_run_is_missing(workdir):
    run = bench("delay", DELAYED, workdir, delayed(1e-9, 20.5e-9, 0))
    assert run.failed == ["tpd_fall_ns"]
    assert run.figure("tpd_rise_ns") == pytest.approx(1.0, abs=0.01)


def test_overdrive_under_the_hysteresis_leaves_both_figures_missing(workdir):
    cell = schematic(workdir / "comparator.spice")
    hysteresis = bench("trip", cell, workdir / "trip", corner()).figure("hysteresis_mv")
    od = round(hysteresis / 2) * 1e-3
    assert od > 0

    run = bench("delay", cell, workdir / "delay", corner(od=od), raw=True)
    assert sorted(run.failed) == ["tpd_fall_ns", "tpd_rise_ns"]
    assert "tpd_rise_ns" not in run.values and "tpd_fall_ns" not in run.values

    # out does switch when vp steps to vdd, and that edge must not be taken for the rising delay
    waves = spice.read_raw(run.raw)
    assert crossing(waves["time"], waves["v(out)"], 0.6, RISE_STEP, HIGH_STEP, rising=True) is None
    assert crossing(waves["time"], waves["v(out)"], 0.6, HIGH_STEP, FALL_STEP, rising=True) is not None


# a second measurement of the same waveform

def test_delays_agree_with_the_raw_waveform(workdir):
    cell = schematic(workdir / "comparator.spice")
    at = corner()
    run = bench("delay", cell, workdir / "delay", at, raw=True)
    params = dict(at.params)
    waves = spice.read_raw(run.raw)
    time, vp, out = waves["time"], waves["v(vp)"], waves["v(out)"]
    half = at.vdd / 2

    vp_up = crossing(time, vp, params["vref"], RISE_STEP, HIGH_STEP, rising=True)
    out_up = crossing(time, out, half, RISE_STEP, HIGH_STEP, rising=True)
    vp_down = crossing(time, vp, params["vref"], FALL_STEP, END, rising=False)
    out_down = crossing(time, out, half, FALL_STEP, END, rising=False)
    assert None not in (vp_up, out_up, vp_down, out_down)
    edge = 100e-12
    assert vp_up == pytest.approx(RISE_STEP + edge * params["vref"] / (params["vref"] + params["od"]), abs=1e-12)
    assert vp_down == pytest.approx(FALL_STEP + edge * (at.vdd - params["vref"]) / (at.vdd - params["vref"] + params["od"]),
                                    abs=1e-12)
    assert run.figure("tpd_rise_ns") == pytest.approx((out_up - vp_up) * 1e9, rel=0.02)
    assert run.figure("tpd_fall_ns") == pytest.approx((out_down - vp_down) * 1e9, rel=0.02)
