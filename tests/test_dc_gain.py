import numpy
import pytest

from indecomp import dc_gain, spice
from indecomp.comparator import Comparator
from spice_cases import BENCHES, CASES, DESIGN, bench, corner, netlist, workdir

LINEAR = CASES / "comparator_r1_linear.spice"
REFUSED = r"Error: a step of {} mV gives a largest slope of {} V/V at or above half its cap of {} V/V"


def linear(step, span=None, below=1e3, above=1e3, top=1.2):
    """The stand-in with span 8.5 steps by default, which puts two points at +/- step/2 around vm."""
    return corner(gain_below=below, gain_above=above, top=top, center=0, span=8.5 * step if span is None else span, step=step)


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """The r = 1 netlist of whatever the design file holds now, with the window that the search finds for it."""
    folder = tmp_path_factory.mktemp("comparator_r1")
    cell = netlist(Comparator.load(DESIGN).with_ratio_one(), folder / "comparator_r1.spice")
    return cell, dc_gain.window(cell, folder / "window", corner())


# the real comparator

def test_a_one_millivolt_step_is_refused(real, workdir):
    cell, found = real
    with pytest.raises(spice.SpiceError, match=REFUSED.format("1", r"\S+", r"\S+")):
        bench("dc_gain", cell, workdir, found.changed(span=0.05, step=1e-3))


def test_a_fine_step_agrees_with_the_ac_gain(real, workdir):
    cell, found = real
    run = bench("dc_gain", cell, workdir, found)
    window = dict(found.params)
    assert abs(run.figure("gain_vp_mv") * 1e-3 - window["center"]) < window["span"]

    # the search puts 20 points or more on the transition, which keeps the secant within 1 % of the derivative
    # at its midpoint, and 5 % still fails a gain that is off by a factor of 2
    assert run.figure("gain") == pytest.approx(run.figure("ac_gain"), rel=0.05)


# the refusal limit

# cap/2 = 1.2 V / (2 step) is 1017 V/V at 0.59 mV and 984 V/V at 0.61 mV, against a slope of 1000 V/V
def test_a_step_just_inside_the_limit(workdir):
    run = bench("dc_gain", LINEAR, workdir, linear(0.59e-3))
    assert run.figure("gain") == pytest.approx(1000, rel=1e-9)
    assert run.figure("gain_vp_mv") == pytest.approx(0, abs=1e-9)


def test_a_step_just_past_the_limit(workdir):
    with pytest.raises(spice.SpiceError, match=REFUSED.format(r"0\.61", "1000", r"1967\.21")):
        bench("dc_gain", LINEAR, workdir, linear(0.61e-3))


# the largest slope on either side of vm

@pytest.mark.parametrize("below, above, side", [(500, 1000, 1), (1000, 500, -1)])
def test_the_steeper_side_is_found_in_either_order(workdir, below, above, side):
    run = bench("dc_gain", LINEAR, workdir, linear(0.05e-3, span=5.025e-3, below=below, above=above))
    assert run.figure("gain") == pytest.approx(1000, rel=1e-9)
    assert 0 < side * run.figure("gain_vp_mv") < 0.6
    assert run.figure("ac_gain") == pytest.approx(1000, rel=1e-9)


# out across vdd/2

def test_out_just_over_half_the_supply_crosses(workdir):
    run = bench("dc_gain", LINEAR, workdir, linear(0.05e-3, span=5.025e-3, top=0.61))
    assert run.figure("gain") == pytest.approx(1000, rel=1e-9)


def test_out_just_under_half_the_supply_is_refused(workdir):
    with pytest.raises(spice.SpiceError, match="Error: out does not cross vdd/2"):
        bench("dc_gain", LINEAR, workdir, linear(0.05e-3, span=5.025e-3, top=0.59))


# broken runs

def test_a_run_without_the_cell_fails(workdir):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(BENCHES / "dc_gain.sp", workdir, linear(0.05e-3))


@pytest.mark.parametrize("span, step, message", [(0.2e-3, 0.3e-3, "Error: the sweep has 2 points"), (5e-3, 0, "ngspice failed")],
                         ids=["two_points", "zero_step"])
def test_a_garbled_sweep_fails(workdir, span, step, message):
    with pytest.raises(spice.SpiceError, match=message):
        bench("dc_gain", LINEAR, workdir, linear(step, span=span))


# the window search

def test_the_window_of_a_known_gain(workdir):
    # the first pass of 1 mV steps brackets the 1.08 mV band of the transition with +/- 1 mV, and the second
    # sweeps twice that bracket, +/- 2 mV, on 200 points
    found = dc_gain.window(LINEAR, workdir / "window", linear(1e-3))
    window = dict(found.params)
    assert (window["center"], window["span"], window["step"]) == pytest.approx((0, 2e-3, 2e-5), abs=1e-12)
    run = bench("dc_gain", LINEAR, workdir / "run", found)
    assert run.figure("gain") == pytest.approx(1000, rel=1e-9)


def points_on_the_transition(at, folder):
    sweep = spice.run(dc_gain.sweep_only(BENCHES.joinpath("dc_gain.sp").read_text()), folder, at, [LINEAR], raw=True)
    waves = spice.read_raw(sweep.raw)
    offset = numpy.array(waves["v(vp)"]) - numpy.array(waves["v(vm)"])
    start, stop = dc_gain.transition(offset, numpy.array(waves["v(out)"]), 0.6)
    return stop - start - 1


def test_a_pass_one_point_short_is_not_enough(workdir):
    # 5.5 mV either side on 200 points is a step of 55 uV, which puts 19 points inside the 1.08 mV band
    first = linear(55e-6, span=5.5e-3)
    assert points_on_the_transition(first, workdir / "first") == dc_gain.ENOUGH - 1
    found = dc_gain.window(LINEAR, workdir / "window", first, span=5.5e-3, points=200)
    assert points_on_the_transition(found, workdir / "found") >= dc_gain.ENOUGH


@pytest.mark.parametrize("below, top, message", [(1e15, 1.2, "no sweep window after 6 passes"),
                                                 (1e3, 0.59, "out crosses vdd/2 0 times")],
                         ids=["jump", "no_crossing"])
def test_no_window(workdir, below, top, message):
    with pytest.raises(spice.SpiceError, match=message):
        dc_gain.window(LINEAR, workdir, linear(1e-3, below=below, above=below, top=top))


def test_a_transition_that_crosses_twice():
    offset = numpy.linspace(-1e-3, 1e-3, 5)
    with pytest.raises(spice.SpiceError, match="out crosses vdd/2 2 times"):
        dc_gain.transition(offset, numpy.array([0, 0, 1.2, 0, 0]), 0.6)


def test_a_deck_without_a_control_block():
    with pytest.raises(spice.SpiceError, match="0 control blocks"):
        dc_gain.sweep_only("title\nvsupply vdd 0 1.2\n.dc vsupply 0 1 0.1\n.end\n")


def test_the_bracket_of_a_transition():
    offset = numpy.linspace(-3e-3, 3e-3, 7)
    out = numpy.array([0, 0.059, 0.061, 0.6, 1.139, 1.141, 1.2])
    assert dc_gain.transition(offset, out, 0.6) == (1, 5)
    assert dc_gain.transition(offset[::-1], out[::-1], 0.6) == (1, 5)
