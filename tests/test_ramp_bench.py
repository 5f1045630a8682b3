import dataclasses
import re

import numpy
import pytest

from indecomp import spice
from indecomp.comparator import Comparator
from spice_cases import BENCHES, CASES, DESIGN, bench, corner, netlist, workdir

SCHMITT = CASES / "comparator_schmitt.spice"
SETTLE, HALF = 200e-9, 50e-6
START, TURN, END = SETTLE, SETTLE + HALF, SETTLE + 2 * HALF


def schmitt(hysteresis=10e-3, glitch=0.0, start=1e-6, stop=2e-6, **changes):
    return corner(hysteresis=hysteresis, glitch=glitch, glitch_start=start, glitch_stop=stop, **changes)


def edges(run):
    return run.figure("edges_up"), run.figure("edges_down")


def test_timing_matches_the_deck():
    deck = (BENCHES / "ramp.sp").read_text()
    assert re.search(r"(?m)^\.param span=25m noise=1m noise_step=10n settle=200n$", deck)
    assert dict(corner().params)["ramp"] == 1e3


# stimulus

def test_ramp_and_noise(workdir):
    at = schmitt()
    run = bench("ramp", SCHMITT, workdir, at, raw=True)
    waves = spice.read_raw(run.raw)
    time, ramp = numpy.array(waves["time"]), numpy.array(waves["v(ramp)"])
    vref = dict(at.params)["vref"]
    assert numpy.interp([0, START, TURN, END], time, ramp) == pytest.approx([vref - 25e-3, vref - 25e-3, vref + 25e-3,
                                                                              vref - 25e-3], abs=1e-9)
    assert time[-1] == pytest.approx(END)

    # the noise holds one value through each 10 ns step
    noise = numpy.array(waves["v(vp)"]) - ramp
    middles = numpy.arange(5e-9, END - 10e-9, 10e-9)
    held = numpy.interp(middles, time, noise)
    assert numpy.interp(middles + 4e-9, time, noise) == pytest.approx(held, abs=1e-12)
    assert abs(held.mean()) < 0.05e-3
    assert held.std() == pytest.approx(1e-3, rel=0.05)


def test_noise_repeats_with_its_seed(workdir):
    noises = []
    for name, seed in [("first", 1), ("again", 1), ("other", 2)]:
        run = spice.run(BENCHES / "ramp.sp", workdir / name, schmitt(ramp=1e5), [SCHMITT], seed=seed, raw=True)
        waves = spice.read_raw(run.raw)
        noises.append(numpy.interp(numpy.arange(5e-9, 1e-6, 10e-9), waves["time"],
                                   numpy.array(waves["v(vp)"]) - numpy.array(waves["v(ramp)"])))
    assert numpy.array_equal(noises[0], noises[1])
    assert not numpy.allclose(noises[0], noises[2], atol=1e-6)


# counts against a known hysteresis, at the corner's own ramp of 1 V/ms

def test_hysteresis_well_above_the_noise_switches_once_each_way(workdir):
    assert edges(bench("ramp", SCHMITT, workdir, schmitt(hysteresis=10e-3))) == (1, 1)


def test_a_window_wider_than_the_ramp_counts_no_edge(workdir):
    # a comparator that never switches gives a count of 0, which fails the rows that want exactly one
    assert edges(bench("ramp", SCHMITT, workdir, schmitt(hysteresis=40e-3))) == (0, 0)


# with seed 1, seeds 1 to 20 gave 25 to 51 edges on each half
def test_hysteresis_under_the_noise_chatters(workdir):
    up, down = edges(bench("ramp", SCHMITT, workdir, schmitt(hysteresis=0.8e-3)))
    assert up > 1 and down > 1


# each edge in its own half, told apart by a pulse on out, which is low before the rising trip point and after the
# falling one, and high at the turn

@pytest.mark.parametrize("glitch, start, stop, expected", [
    (0.61, 10e-6, 10.01e-6, (3, 1)),
    (0.61, 95e-6, 95.01e-6, (1, 3)),
    (0.59, 10e-6, 10.01e-6, (1, 1)),
    (-0.61, TURN - 11e-9, TURN - 1e-9, (3, 1)),
    (-0.59, TURN - 11e-9, TURN - 1e-9, (1, 1)),
], ids=["rising_half", "falling_half", "under_half_the_supply", "high_across_half_the_supply", "high_short_of_it"])
def test_pulse_on_out(workdir, glitch, start, stop, expected):
    assert edges(bench("ramp", SCHMITT, workdir, schmitt(glitch=glitch, start=start, stop=stop))) == expected


@pytest.mark.parametrize("start, stop, expected", [
    (START - 11e-9, START - 1e-9, (1, 1)),
    (START - 5e-9, START + 5e-9, (2, 1)),
    (START + 1e-9, START + 11e-9, (3, 1)),
    (END - 11e-9, END - 1e-9, (1, 3)),
], ids=["before_the_ramp", "across_its_start", "after_its_start", "before_its_end"])
def test_pulse_at_the_ends_of_the_ramp(workdir, start, stop, expected):
    assert edges(bench("ramp", SCHMITT, workdir, schmitt(glitch=0.61, start=start, stop=stop))) == expected


@pytest.mark.parametrize("start, stop, expected", [
    (TURN - 11e-9, TURN - 1e-9, (3, 1)),
    (TURN - 5e-9, TURN + 5e-9, (2, 2)),
    (TURN + 1e-9, TURN + 11e-9, (1, 3)),
], ids=["before_the_turn", "across_it", "after_it"])
def test_pulse_at_the_turn(workdir, start, stop, expected):
    assert edges(bench("ramp", SCHMITT, workdir, schmitt(glitch=-0.61, start=start, stop=stop))) == expected


# the bench must be able to fail

def test_the_comparator_with_ratio_one_chatters(workdir):
    design = dataclasses.replace(Comparator.load(DESIGN).with_ratio_one(), cell="comparator")
    cell = netlist(design, workdir / "comparator.spice")
    assert max(edges(bench("ramp", cell, workdir / "ramp", corner()))) > 1


# broken runs

def test_a_run_without_the_cell_fails(workdir):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(BENCHES / "ramp.sp", workdir, schmitt())


def test_a_cell_cut_short_fails(workdir):
    cut = workdir / "comparator.spice"
    cut.parent.mkdir(parents=True)
    cut.write_text(SCHMITT.read_text().split("bout")[0])
    with pytest.raises(spice.SpiceError, match=r"Mismatch of \.subckt"):
        bench("ramp", cut, workdir / "ramp", schmitt())


# a half of 8.3 ns is under the 10 ns noise step, and one of 12.5 ns is not
def test_a_ramp_just_too_fast_is_refused(workdir):
    with pytest.raises(spice.SpiceError, match="Error: each half of the ramp lasts 8.33333E-09 s"):
        bench("ramp", SCHMITT, workdir, schmitt(ramp=6e6))


def test_a_ramp_just_slow_enough_is_counted(workdir):
    assert edges(bench("ramp", SCHMITT, workdir, schmitt(hysteresis=1e-3, ramp=4e6))) == (1, 1)


@pytest.mark.parametrize("ramp", [0, -1e3, "fast"])
def test_a_garbled_ramp_fails(workdir, ramp):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        bench("ramp", SCHMITT, workdir, schmitt(ramp=ramp))
