import re

import numpy
import pytest

from indecomp import spice
from spice_cases import BENCHES, CASES, bench, corner, schematic, workdir

PHASE = 20e-9
RISE_STEP, HIGH_STEP, FALL_STEP, END = PHASE, 2 * PHASE, 3 * PHASE, 4 * PHASE
KICK = CASES / "comparator_kick.spice"
RSOURCE = dict(corner().params)["rsource"]
FAST, SLOW = 10e-12, 0.5e-9


def stand_in(**changes):
    values = dict(swing=0.5, cc=2e-15, cg=98e-15, fast=FAST, slow=FAST, slow_rise=1, glitch=0.0, glitch_at=1e-9)
    return corner(**(values | changes))


def hand_kick_mv(swing, cc, cg, settling):
    """Peak of the divider's step on vm when the swing settles exponentially with time constant settling while
    rsource drains vm with rsource*(cc + cg)."""
    drain = RSOURCE * (cc + cg)
    return 1e3 * swing * cc / (cc + cg) * (settling / drain) ** (settling / (drain - settling))


def excursion_mv(run, vref, start, stop):
    waves = spice.read_raw(run.raw)
    time, vm = numpy.asarray(waves["time"]), numpy.asarray(waves["v(vm)"])
    inside = (time >= start) & (time <= stop)
    return float(numpy.max(numpy.abs(vm[inside] - vref)) * 1e3)


def stimulus(deck):
    text = deck.replace("\n+", " ")
    pwl = re.search(r"(?m)^vvp \S+ 0 (pwl\(.*\))$", text)[1]
    params = re.findall(r"(?m)^\.param (?:phase|t_rise)=.*$", text)
    return " ".join(pwl.split()), params


def test_vp_gets_the_delay_stimulus():
    kick = stimulus((BENCHES / "kickback.sp").read_text())
    delay = stimulus((BENCHES / "delay.sp").read_text())
    assert kick == delay
    assert len(kick[1]) == 2


# hand calculation of the divider

def test_kick_matches_the_capacitive_divider(workdir):
    # 0.5 V * 2 / (2 + 98) = 10 mV, and rsource drains 4.5 % of it during the 10 ps edge: 9.55 mV
    hand = hand_kick_mv(0.5, 2e-15, 98e-15, FAST)
    assert hand == pytest.approx(9.55, abs=0.01)
    run = bench("kickback", KICK, workdir, stand_in())
    assert run.figure("kick_mv") == pytest.approx(hand, rel=0.01)


# unequal kicks in both orders

@pytest.mark.parametrize("slow_rise", [1, 0])
def test_the_larger_kick_is_reported(workdir, slow_rise):
    # the slow edge settles with half of rsource*(cc + cg), which halves its kick to 5.0 mV
    fast = hand_kick_mv(0.5, 2e-15, 98e-15, FAST)
    slow = hand_kick_mv(0.5, 2e-15, 98e-15, SLOW)
    assert slow == pytest.approx(5.0, abs=0.01)

    at = stand_in(slow=SLOW, slow_rise=slow_rise)
    run = bench("kickback", KICK, workdir, at, raw=True)
    vref = dict(at.params)["vref"]
    rising = excursion_mv(run, vref, RISE_STEP, HIGH_STEP)
    falling = excursion_mv(run, vref, FALL_STEP, END)
    assert (rising, falling) == pytest.approx((slow, fast) if slow_rise else (fast, slow), rel=0.01)
    assert run.figure("kick_mv") == pytest.approx(fast, rel=0.01)


# either side of the row's 5 mV

@pytest.mark.parametrize("cc, hand", [(0.996e-15, 4.8), (1.08e-15, 5.2)])
def test_a_kick_either_side_of_the_limit(workdir, cc, hand):
    assert hand_kick_mv(0.5, cc, 98e-15, FAST) == pytest.approx(hand, abs=0.005)
    kick = bench("kickback", KICK, workdir, stand_in(cc=cc)).figure("kick_mv")
    assert kick == pytest.approx(hand, rel=0.01)
    assert (kick > 5) == (hand > 5)


# the window opens at the first edge of vp

def test_a_start_up_excursion_is_left_out(workdir):
    run = bench("kickback", KICK, workdir, stand_in(swing=0, glitch=0.1e-3, glitch_at=1e-9))
    assert 0 <= run.figure("kick_mv") < 0.01


def test_an_excursion_after_the_first_edge_counts(workdir):
    # 0.1 mA for 20 ps puts 2 fC on 100 fF: 20 mV
    run = bench("kickback", KICK, workdir, stand_in(swing=0, glitch=0.1e-3, glitch_at=RISE_STEP + 1e-9))
    assert run.figure("kick_mv") == pytest.approx(20, rel=0.03)


# inputs that must void the run

@pytest.mark.parametrize("cell, says", [
    ("no_comparator.spice", "unknown subckt"),
    ("comparator_kick_truncated.spice", "mismatch of .subckt"),
    ("missing.spice", "is missing"),
])
def test_a_cell_without_a_whole_comparator_fails(workdir, cell, says):
    with pytest.raises(spice.SpiceError, match=re.compile(re.escape(says), re.I)):
        bench("kickback", CASES / cell, workdir, stand_in())


@pytest.mark.parametrize("rsource", ["10 kohm", "1o0k"])
def test_a_garbled_source_resistance_fails(workdir, rsource):
    with pytest.raises(spice.SpiceError, match="rsource"):
        bench("kickback", KICK, workdir, stand_in(rsource=rsource))


@pytest.mark.parametrize("name", ["vref", "od", "cload", "ibias", "rsource"])
def test_a_missing_corner_parameter_fails(workdir, name):
    at = stand_in()
    at = spice.Corner(at.name, at.process, at.vdd, at.temp, tuple(item for item in at.params if item[0] != name))
    with pytest.raises(spice.SpiceError, match=re.compile(rf"undefined parameter \[{name}\]", re.I)):
        bench("kickback", KICK, workdir, at)


# a second measurement of the same waveform

def test_kick_agrees_with_the_raw_waveform(workdir):
    cell = schematic(workdir / "comparator.spice")
    at = corner()
    run = bench("kickback", cell, workdir / "kickback", at, raw=True)
    kick = run.figure("kick_mv")
    assert kick > 0
    assert kick == pytest.approx(excursion_mv(run, dict(at.params)["vref"], RISE_STEP, END), rel=1e-3)
