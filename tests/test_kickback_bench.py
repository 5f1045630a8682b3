import re

import numpy
import pytest

from indecomp import spice
from spice_cases import BENCHES, CASES, bench, corner, crossing, schematic, workdir

PHASE = 20e-9
RISE_STEP, HIGH_STEP, FALL_STEP, END = PHASE, 2 * PHASE, 3 * PHASE, 4 * PHASE
LEAD, LAG, FIT, QUIET = 1.5e-9, 3e-9, 0.5e-9, 0.01
KICK = CASES / "comparator_kick.spice"
RSOURCE = dict(corner().params)["rsource"]
FAST, SLOW = 10e-12, 0.5e-9


def stand_in(**changes):
    values = dict(swing=0.5, ccp=0.0, ccm=2e-15, cgp=0.0, cgm=98e-15, cpm=0.0, fast=FAST, slow=FAST, slow_rise=1,
                  glitch=0.0, glitch_at=1e-9)
    return corner(**(values | changes))


def hand_kick_mv(swing, cc, cg, settling):
    """Peak of the divider's step on a pin when the swing settles exponentially with time constant settling while
    rsource drains the pin with rsource*(cc + cg)."""
    drain = RSOURCE * (cc + cg)
    return 1e3 * swing * cc / (cc + cg) * (settling / drain) ** (settling / (drain - settling))


def waves(run):
    found = spice.read_raw(run.raw)
    time = numpy.asarray(found["time"])
    return time, {name: numpy.asarray(found[name]) for name in ("v(vp)", "v(vm)", "v(vp_source)", "v(vm_source)",
                                                                "v(out)", "v(vdd)")}


def excursion_mv(run, vref, start, stop):
    time, found = waves(run)
    inside = (time >= start) & (time <= stop)
    return float(numpy.max(numpy.abs(found["v(vm)"][inside] - vref)) * 1e3)


def kick_of_waves(time, found):
    """The bench's figure computed again from its waveforms: each pin's departure from its source inside the window
    about out's edge, less the settling that its decay over FIT before the window continues."""
    level = found["v(vdd)"][0] / 2
    kicks = {}
    for pin in ("vp", "vm"):
        departure = (found[f"v({pin})"] - found[f"v({pin}_source)"]) * 1e3
        largest = 0.0
        for start, stop, rising in ((RISE_STEP, HIGH_STEP, True), (FALL_STEP, END, False)):
            edge = crossing(time, found["v(out)"], level, start, stop, rising)
            assert edge is not None
            opening, closing = max(edge - LEAD, start), min(edge + LAG, stop)
            before, at_open = numpy.interp([opening - FIT, opening], time, departure)
            settle = numpy.zeros_like(time)
            if abs(before) >= QUIET and 0 < at_open / before < 1:
                later = numpy.clip(time - opening, 0, None)
                settle = at_open * (at_open / before) ** (later / FIT)
            inside = (time >= opening) & (time <= closing)
            largest = max(largest, float(numpy.max(numpy.abs(departure - settle)[inside])))
        kicks[pin] = largest
    return kicks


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


def test_the_window_settings_of_the_deck():
    deck = (BENCHES / "kickback.sp").read_text()
    found = dict(re.findall(r"(\w+)=([\w.]+)", re.search(r"(?m)^\.param lead=.*$", deck)[0]))
    assert found == {"lead": "1.5n", "lag": "3n", "fit": "0.5n", "quiet": "0.01"}


# hand calculation of the divider

def test_kick_matches_the_capacitive_divider(workdir):
    # 0.5 V * 2 / (2 + 98) = 10 mV, and rsource drains 4.5 % of it during the 10 ps edge: 9.55 mV
    hand = hand_kick_mv(0.5, 2e-15, 98e-15, FAST)
    assert hand == pytest.approx(9.55, abs=0.01)
    run = bench("kickback", KICK, workdir, stand_in())
    assert run.figure("kick_mv") == pytest.approx(hand, rel=0.01)
    assert run.figure("kick_vm_mv") == run.figure("kick_mv")
    assert run.figure("kick_vp_mv") < 0.01


# a kick on one pin only, each way

@pytest.mark.parametrize("pin", ["vp", "vm"])
def test_a_kick_on_one_pin_is_seen(workdir, pin):
    # the kicked pin carries 98 fF and the other none, so vp also settles from its own step with 1 ns
    other = "vm" if pin == "vp" else "vp"
    loads = {f"cc{pin[1]}": 2e-15, f"cg{pin[1]}": 98e-15, f"cc{other[1]}": 0.0, f"cg{other[1]}": 0.0}
    run = bench("kickback", KICK, workdir, stand_in(**loads))
    hand = hand_kick_mv(0.5, 2e-15, 98e-15, FAST)
    assert run.figure(f"kick_{pin}_mv") == pytest.approx(hand, rel=0.01)
    assert run.figure(f"kick_{other}_mv") < 0.01
    assert run.figure("kick_mv") == run.figure(f"kick_{pin}_mv")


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


@pytest.mark.parametrize("first, second", [("vp", "vm"), ("vm", "vp")])
def test_the_larger_pin_is_reported(workdir, first, second):
    # vp crosses vm while it settles, so the swing's sign is chosen for the larger kick to push the decision on
    loads = {f"cc{first[1]}": 2e-15, f"cc{second[1]}": 1e-15, "cgp": 98e-15, "cgm": 98e-15}
    run = bench("kickback", KICK, workdir, stand_in(swing=0.5 if first == "vp" else -0.5, **loads))
    assert run.figure(f"kick_{first}_mv") == pytest.approx(hand_kick_mv(0.5, 2e-15, 98e-15, FAST), rel=0.01)
    assert run.figure(f"kick_{second}_mv") == pytest.approx(hand_kick_mv(0.5, 1e-15, 98e-15, FAST), rel=0.01)
    assert run.figure("kick_mv") == run.figure(f"kick_{first}_mv")


# either side of the row's 5 mV

@pytest.mark.parametrize("cc, hand", [(0.996e-15, 4.8), (1.08e-15, 5.2)])
def test_a_kick_either_side_of_the_limit(workdir, cc, hand):
    assert hand_kick_mv(0.5, cc, 98e-15, FAST) == pytest.approx(hand, abs=0.005)
    kick = bench("kickback", KICK, workdir, stand_in(ccm=cc)).figure("kick_mv")
    assert kick == pytest.approx(hand, rel=0.01)
    assert (kick > 5) == (hand > 5)


# the input steps themselves are left out

def test_a_large_input_step_without_a_kick_gives_none(workdir):
    # vp settles through rsource into 98 fF, and is still 90 mV from its source when the window opens
    at = stand_in(swing=0, ccm=0.0, cgp=98e-15)
    run = bench("kickback", KICK, workdir, at, raw=True)
    time, found = waves(run)
    edge = crossing(time, found["v(out)"], 0.6, RISE_STEP, HIGH_STEP, rising=True)
    opening = numpy.interp(edge - LEAD, time, (found["v(vp)"] - found["v(vp_source)"]) * 1e3)
    assert abs(opening) > 50
    assert run.figure("kick_mv") < 0.01


def test_the_common_mode_step_is_the_coupling_and_not_the_kick(workdir):
    # 20 fF from vp to vm carries the 0.5 V step at t_high, when out does not switch, onto vm
    run = bench("kickback", KICK, workdir, stand_in(swing=0, ccm=0.0, cgp=98e-15, cpm=20e-15, cgm=80e-15))
    assert run.figure("coupling_mv") > 20
    assert run.figure("kick_mv") < run.figure("coupling_mv") / 10


@pytest.mark.xfail(strict=True, reason="own:kickback_settling")
def test_settling_of_two_joined_pins_is_left_out(workdir):
    # the pins joined by 20 fF settle with two time constants, and the bench continues only one
    run = bench("kickback", KICK, workdir, stand_in(swing=0, ccm=0.0, cgp=98e-15, cpm=20e-15, cgm=80e-15))
    assert run.figure("kick_mv") < 0.1


# the window opens at the step when out switches at once

def test_a_start_up_excursion_is_left_out(workdir):
    run = bench("kickback", KICK, workdir, stand_in(swing=0, glitch=0.1e-3, glitch_at=1e-9))
    assert 0 <= run.figure("kick_mv") < 0.01


def test_a_glitch_before_the_falling_step_is_left_out(workdir):
    # out falls about 0.1 ns into the step, so a window opened lead before that edge would take in this glitch
    run = bench("kickback", KICK, workdir, stand_in(swing=0, glitch=0.1e-3, glitch_at=FALL_STEP - 1.3e-9))
    assert 0 <= run.figure("kick_mv") < 0.01


def test_a_glitch_at_the_rising_step_counts_in_full(workdir):
    # 0.1 mA for 20 ps puts 2 fC on 100 fF: 20 mV. A window that opens an edge late sees it 10 % lower.
    run = bench("kickback", KICK, workdir, stand_in(swing=0, glitch=0.1e-3, glitch_at=RISE_STEP))
    assert run.figure("kick_mv") == pytest.approx(20, rel=0.03)


def test_an_excursion_after_the_first_edge_counts(workdir):
    run = bench("kickback", KICK, workdir, stand_in(swing=0, glitch=0.1e-3, glitch_at=RISE_STEP + 1e-9))
    assert run.figure("kick_mv") == pytest.approx(20, rel=0.03)


@pytest.mark.parametrize("after, counted", [(LAG - 0.1e-9, True), (LAG + 0.2e-9, False)])
def test_the_window_closes_lag_after_the_edge(workdir, after, counted):
    # out crosses vdd/2 about 97 ps into the 100 ps step, so the window closes about 3.1 ns after the step
    run = bench("kickback", KICK, workdir, stand_in(swing=0, glitch=0.1e-3, glitch_at=RISE_STEP + after))
    kick = run.figure("kick_mv")
    assert kick > 10 if counted else kick < 0.01


# inputs that must void the run

def test_no_switching_gives_no_figure(workdir):
    with pytest.raises(spice.SpiceError, match="out must rise after the rising step"):
        bench("kickback", KICK, workdir, stand_in(od=-0.02))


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


# a second measurement of the same waveforms

def test_kick_agrees_with_the_raw_waveforms(workdir):
    cell = schematic(workdir / "comparator.spice")
    run = bench("kickback", cell, workdir / "kickback", corner(), raw=True)
    kicks = kick_of_waves(*waves(run))
    assert 0.1 < run.figure("kick_mv") < 5
    assert run.figure("kick_vp_mv") == pytest.approx(kicks["vp"], rel=0.01)
    assert run.figure("kick_vm_mv") == pytest.approx(kicks["vm"], rel=0.01)
    assert run.figure("kick_mv") == max(run.figure("kick_vp_mv"), run.figure("kick_vm_mv"))
