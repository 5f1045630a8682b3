import json
import math
from dataclasses import replace

import numpy
import pytest

from indecomp import gmid, sizing, spice
from indecomp.comparator import Comparator
from indecomp.hysteresis import (Decision, IdealMirror, ModelError, Part, Shifted, SquareLaw, decision_fold,
                                 effective_ratio, preamp_large_signal, preamp_linear, ratio_at, switching_point)
from spice_cases import CASES, DESIGN, LIMITS, bench, netlist, schematic, workdir  # noqa: F401

# the textbook's long-channel process of Example 27.1: kp 120 uA/V^2, and a threshold of our choosing
TEXTBOOK = SquareLaw(120e-6, 0.8)
FIRST_CUT = CASES / "first_cut_design.json"


def devices(design):
    return [instance.device for instance in design.instances()]


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """Tables at tt_0c for every length that the committed and the first-cut designs use."""
    folder = tmp_path_factory.mktemp("gmid")
    lengths = {device.l_um for path in (DESIGN, FIRST_CUT) for device in devices(Comparator.load(path))}
    gmid.build(LIMITS, folder, lengths=tuple(sorted(lengths)), corners=("tt_0c",), workers=2)
    corner = spice.corners(LIMITS)["tt_0c"]
    return sizing.Kit(corner, gmid.load(sizing.NMOS, "tt_0c", folder), gmid.load(sizing.PMOS, "tt_0c", folder))


# equation (27.6)

def test_worked_case_of_section_27_1():
    assert switching_point(40e-6, 150e-6, 1.2) * 1e3 == pytest.approx(24.2424, abs=1e-4)
    assert round(switching_point(40e-6, 150e-6, 1.2) * 1e3, 1) == 24.2


def test_worked_case_as_the_zero_conductance_limit():
    fold = decision_fold(Decision.matched(Part(TEXTBOOK, 10, 1), Part(TEXTBOOK, 12, 1)), IdealMirror(), 40e-6, 5.0)
    assert fold.ratio == pytest.approx(1.2, rel=1e-9)
    assert round(switching_point(40e-6, 150e-6, fold.ratio) * 1e3, 1) == 24.2


def test_no_hysteresis_at_a_ratio_of_one_or_below():
    assert switching_point(40e-6, 150e-6, 1.0) == 0.0
    assert switching_point(40e-6, 150e-6, 0.9) == 0.0
    fold = decision_fold(Decision.matched(Part(TEXTBOOK, 10, 1), Part(TEXTBOOK, 10, 1)), IdealMirror(), 40e-6, 5.0)
    assert fold.ratio == 1.0


@pytest.mark.parametrize("i_ss, g_m, ratio", [(0.0, 150e-6, 1.2), (40e-6, -1e-6, 1.2), (40e-6, 150e-6, math.nan),
                                              (40e-6, 150e-6, -1.0)])
def test_switching_point_refuses_a_bad_bias(i_ss, g_m, ratio):
    with pytest.raises(ModelError):
        switching_point(i_ss, g_m, ratio)


# the effective ratio

@pytest.mark.parametrize("low", [0.5, 0.7])
def test_drain_voltage_of_the_cross_coupled_device(low):
    # M7 saturated at the low node and M6 and M8 off, so only the drain voltages of M5 (1.0 V) and M7 differ
    device = SquareLaw(120e-6, 0.8, lam=0.2)
    ratio = effective_ratio(Decision.matched(Part(device, 10, 1), Part(device, 12, 1)), IdealMirror(), 1.0, low)
    assert ratio == pytest.approx(1.2 * (1 + 0.2 * low) / (1 + 0.2 * 1.0), rel=1e-9)


def test_drain_voltages_in_both_orders():
    device = SquareLaw(120e-6, 0.8, lam=0.2)
    decision = Decision.matched(Part(device, 10, 1), Part(device, 12, 1))
    lower = effective_ratio(decision, IdealMirror(), 1.0, 0.5)
    higher = effective_ratio(decision, IdealMirror(), 1.0, 0.7)
    assert lower < higher < 1.2


def test_a_ratio_just_above_one_gives_no_hysteresis(kit, workdir, tmp_path):
    design = Comparator.load(DESIGN)
    diode = design.decision.diode
    cross = replace(diode, w=sizing.length(diode.w_um + 0.02), field="decision.cross")
    near_one = replace(design, decision=replace(design.decision, cross=cross))
    assert 1.0 < near_one.decision.ratio < 1.03
    predicted = sizing.predict(near_one, kit, 0.65)
    assert predicted.ratio == 1.0 and predicted.vsph_mv == 0.0

    # the schematic agrees: the two trip points fall together
    run = bench("trip", netlist(near_one, tmp_path / "comparator.spice"), workdir, kit.corner)
    assert run.figure("hysteresis_mv") < 0.5


def test_the_table_ratio_lies_under_the_drawn_ratio(kit):
    design = Comparator.load(DESIGN)
    predicted = sizing.predict(design, kit, 0.65)
    assert 1.0 < predicted.ratio < design.decision.ratio
    diode, cross, mirror = sizing.decision_parts(design, kit)
    at_trip = effective_ratio(sizing.Decision.matched(diode, cross), mirror, predicted.high, predicted.low)
    assert at_trip == pytest.approx(predicted.ratio, rel=1e-9)


# equation (27.1) and the large-signal relation

@pytest.mark.parametrize("relation", [preamp_linear, preamp_large_signal])
def test_preamp_currents(relation):
    i_ss, g_m = 40e-6, 150e-6
    i_op, i_om = relation(0.0, i_ss, g_m)
    assert i_op == pytest.approx(i_ss / 2) and i_om == pytest.approx(i_ss / 2)
    up_op, up_om = relation(0.02, i_ss, g_m)
    down_op, down_om = relation(-0.02, i_ss, g_m)
    assert up_op > up_om and down_op < down_om
    assert up_op == pytest.approx(down_om) and up_om == pytest.approx(down_op)
    assert up_op + up_om == pytest.approx(i_ss)
    step = 1e-7
    slope = (relation(step, i_ss, g_m)[0] - relation(-step, i_ss, g_m)[0]) / (2 * step)
    assert slope == pytest.approx(g_m / 2, rel=1e-6)


def test_large_signal_relation_switches_fully():
    i_ss, g_m = 40e-6, 150e-6
    full = math.sqrt(2) * i_ss / g_m
    i_op, i_om = preamp_large_signal(numpy.array([full * 1.01, -full * 1.01, 2.0]), i_ss, g_m)
    assert list(i_op) == pytest.approx([i_ss, 0.0, i_ss]) and list(i_om) == pytest.approx([0.0, i_ss, 0.0])
    inside_op, _ = preamp_large_signal(full * 0.99, i_ss, g_m)
    assert 0.9 * i_ss < inside_op < i_ss
    with pytest.raises(ModelError):
        preamp_large_signal(0.0, 0.0, g_m)


# the prediction against the schematic

def test_prediction_against_the_trip_bench(kit, workdir, tmp_path):
    design = Comparator.load(DESIGN)
    predicted = sizing.predict(design, kit, 0.65).vsph_mv
    run = bench("trip", schematic(tmp_path / "comparator.spice"), workdir, kit.corner)
    measured = run.figure("hysteresis_mv")
    assert abs(predicted - measured) / measured < 0.10


def test_committed_prediction_is_the_tools(kit):
    recorded = json.loads(DESIGN.read_text())["sizing"]["vsph_mv"]["tt_0c"]["0.65"]
    assert sizing.predict(Comparator.load(DESIGN), kit, 0.65).vsph_mv == pytest.approx(recorded, abs=2e-3)


# offset model against the offset split study (40 samples of the first cut at tt_0c)

STUDY_SIGMA_MV = {"pair": 1.39, "loads and copies": 1.49, "decision": 3.95, "total": 3.83}


@pytest.mark.parametrize("group", sorted(STUDY_SIGMA_MV))
def test_offset_model_against_the_study(kit, group):
    model = sizing.offset_sigma(Comparator.load(FIRST_CUT), kit, sizing.kit_mismatch())
    assert model[group] == pytest.approx(STUDY_SIGMA_MV[group], rel=0.25)


def test_threshold_shift_by_hand(kit):
    # 1 mV more threshold is the same current at 1 mV more gate voltage, and a factor scales the current alone
    shifted = Shifted(kit.nmos, shift=1e-3, factor=1.01)
    assert shifted.value("id", 0.3, 0.601, 0.4) == pytest.approx(1.01 * kit.nmos.value("id", 0.3, 0.6, 0.4), rel=1e-12)
    assert shifted.value("cgg", 0.3, 0.601, 0.4) == pytest.approx(kit.nmos.value("cgg", 0.3, 0.6, 0.4), rel=1e-12)
    current = shifted.value("id", 0.3, 0.55, 0.4)
    assert shifted.vgs(current, 0.3, 0.4) == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("place, sign", [("high_diode", 1), ("high_cross", 1), ("low_diode", -1), ("low_cross", -1)])
def test_threshold_shift_moves_the_fold(kit, place, sign):
    # a weaker device on the high node lets the state hold a larger ratio, and a weaker one on the low node a smaller
    design = Comparator.load(DESIGN)
    diode, cross, mirror = sizing.decision_parts(design, kit)
    state = sizing.predict(design, kit, 0.65)
    matched = Decision.matched(diode, cross)
    base = ratio_at(matched, mirror, state.preamp.i_ss, kit.vdd, state.low)
    part = getattr(matched, place)
    moved = ratio_at(replace(matched, **{place: replace(part, table=Shifted(part.table, shift=2e-3))}), mirror,
                     state.preamp.i_ss, kit.vdd, state.low)
    assert base == pytest.approx(state.ratio, rel=1e-3)
    assert (moved - base) * sign > 0


def test_kit_mismatch_parameters():
    found = sizing.kit_mismatch()
    assert found["n"]["threshold"] == pytest.approx(3.9e-3) and found["p"]["threshold"] == pytest.approx(2.2e-3)


def test_kit_mismatch_without_a_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizing.SizingError, match="PDK_ROOT"):
        sizing.kit_mismatch()


def test_kit_mismatch_from_a_garbled_library(monkeypatch, tmp_path):
    library = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / sizing.MISMATCH_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="sg13g2_lv_nmos_factuo_mm"):
        sizing.kit_mismatch()


# the command

def test_the_committed_design_names_its_generator():
    record = json.loads(DESIGN.read_text())
    assert record["generator"].startswith("indecomp size")
    assert record["sizing"]["command"].startswith("indecomp size")
    corners = spice.corners(LIMITS)
    assert set(record["sizing"]["vsph_mv"]) == set(corners)
    for name in corners:
        assert set(record["sizing"]["vsph_mv"][name]) == {"0.5", "0.65", "0.85"}
