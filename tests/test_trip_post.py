import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trip_post.py"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
RUN_LOG = (CASES / "trip_run.txt").read_text()
MEASURED = "9.7499999979e+00"
TABLE = {"tt_0c": {"0.5": 9.12, "0.65": 9.48, "0.85": 11.03}}


def log(hysteresis_mv):
    """The tt_0c run log of the trip bench with another hysteresis_mv."""
    return RUN_LOG.replace(MEASURED, hysteresis_mv)


def design(vsph_mv):
    return {"cell": "comparator", "ibias": "10 uA", "sizing": {"vsph_mv": vsph_mv}}


def post(tmp_path, run_log=RUN_LOG, committed=design(TABLE), **settings):
    """Run the script as signoff does, from a project folder of its own, with a run folder beside it."""
    folder, project = tmp_path / "run", tmp_path / "project"
    folder.mkdir()
    (project / "designs").mkdir(parents=True)
    if run_log is not None:
        (folder / "run.log").write_text(run_log)
    if isinstance(committed, Path):
        (project / "designs" / "comparator.json").write_bytes(committed.read_bytes())
    elif committed is not None:
        (project / "designs" / "comparator.json").write_text(json.dumps(committed))

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt_0c", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
                    "SIGNOFF_TEMP": "0", "SIGNOFF_SEED": "", "SIGNOFF_VREF": "0.65"}
    environment |= {f"SIGNOFF_{key.upper()}": value for key, value in settings.items()}
    environment = {key: value for key, value in environment.items() if value is not None}
    # -S leaves out the site packages, so the script must get by on the standard library, as signoff requires
    return subprocess.run([sys.executable, "-S", str(SCRIPT)], cwd=project, env=environment, capture_output=True,
                          text=True, timeout=60)


def figure(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = re.fullmatch(r"hysteresis_error_pct = (\S+)\n", result.stdout)
    assert found, result.stdout
    return float(found[1])


def refused(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.fullmatch(r"trip_post: [^\n]+\n", result.stderr), result.stderr
    for word in words:
        assert word in result.stderr


def row_limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    row = rows["hysteresis_prediction"]
    assert row["figure"] == "trip.hysteresis_error_pct"
    return row["min"], row["max"]


# the figure

@pytest.mark.parametrize("prediction, inside", [(12.99, True), (13.01, False), (7.01, True), (6.99, False)])
def test_prediction_at_the_row_limits(tmp_path, prediction, inside):
    low, high = row_limits()
    error = figure(post(tmp_path, log("1.0000000000e+01"), design({"tt_0c": {"0.65": prediction}})))
    assert error == pytest.approx((prediction - 10) * 10)
    assert (low <= error <= high) == inside


@pytest.mark.parametrize("prediction, error", [(12, 20), (8, -20)])
def test_sign_of_the_figure(tmp_path, prediction, error):
    assert figure(post(tmp_path, log("1.0000000000e+01"), design({"tt_0c": {"0.65": prediction}}))) == pytest.approx(error)


def test_deck_output(tmp_path):
    assert figure(post(tmp_path)) == pytest.approx((9.48 - 9.7499999979) / 9.7499999979 * 100, rel=1e-9)


def test_same_figures_printed_twice(tmp_path):
    assert figure(post(tmp_path, RUN_LOG + RUN_LOG)) == pytest.approx(-2.769230763, rel=1e-8)


# choice of the entry

@pytest.mark.parametrize("order", [1, -1], ids=["tt_first", "ss_first"])
@pytest.mark.parametrize("corner, vref, prediction", [("tt_0c", "0.65", 11), ("ss_85c", "0.65", 13), ("tt_0c", "0.5", 9),
                                                      ("ss_85c", "0.85", 15)])
def test_corner_and_vref_choose_the_entry(tmp_path, order, corner, vref, prediction):
    table = {"tt_0c": {"0.5": 9, "0.65": 11, "0.85": 12}, "ss_85c": {"0.5": 14, "0.65": 13, "0.85": 15}}
    table = {name: dict(list(entries.items())[::order]) for name, entries in list(table.items())[::order]}
    result = post(tmp_path, log("1.0000000000e+01"), design(table), corner=corner, vref=vref)
    assert figure(result) == pytest.approx((prediction - 10) * 10)


@pytest.mark.parametrize("vref", ["0.650", "6.5e-1", "0.6500000009", "0.6499999991"])
def test_vref_matched_as_a_number(tmp_path, vref):
    assert figure(post(tmp_path, committed=design({"tt_0c": {"0.650": 9.48}}), vref=vref)) == pytest.approx(-2.769230763)


@pytest.mark.parametrize("vref", ["0.6500000011", "0.6499999989"])
def test_vref_just_off_the_entry(tmp_path, vref):
    refused(post(tmp_path, vref=vref), "no entry for vref", "tt_0c")


# run folder and deck output

@pytest.mark.parametrize("name", ["dir", "corner", "vref"])
def test_setting_missing(tmp_path, name):
    refused(post(tmp_path, **{name: None}), f"SIGNOFF_{name.upper()} is not set")


def test_vref_not_a_number(tmp_path):
    refused(post(tmp_path, vref="0.65 V"), "SIGNOFF_VREF is not a number")


def test_log_missing(tmp_path):
    refused(post(tmp_path, None), "run.log", "No such file")


def test_deck_without_trip_figures(tmp_path):
    no_figures = (CASES / "trip_no_figures.txt").read_text()
    refused(post(tmp_path, no_figures), "no hysteresis_mv", "no trip figures: out starts the sweeps at 1 and 0")


def test_log_cut_before_the_figures(tmp_path):
    refused(post(tmp_path, RUN_LOG.split("trip_rise_mv")[0]), "no hysteresis_mv", "no 'no trip figures' line")


@pytest.mark.parametrize("value", ["9.75x", "nan", "inf", "", "9.75e+00,1.0e-03"])
def test_garbled_measurement(tmp_path, value):
    refused(post(tmp_path, log(value)), "hysteresis_mv", "not a number")


@pytest.mark.parametrize("value", ["0.000000000e+00", "-9.7499999979e+00"])
def test_measurement_not_above_zero(tmp_path, value):
    refused(post(tmp_path, log(value)), "hysteresis_mv", "not above zero")


def test_measurement_printed_twice_with_different_values(tmp_path):
    refused(post(tmp_path, RUN_LOG + log("9.8000000000e+00")), "different values", "9.7499999979", "9.8")


# design file

def test_design_missing(tmp_path):
    refused(post(tmp_path, committed=None), "designs/comparator.json", "No such file")


def test_design_not_json(tmp_path):
    refused(post(tmp_path, committed=CASES / "truncated_sizing.json"), "designs/comparator.json", "not JSON")


@pytest.mark.parametrize("committed", [{"cell": "comparator"}, {"sizing": {"vsph": TABLE}}, {"sizing": [1]}, [TABLE]],
                         ids=["no_sizing", "other_key", "sizing_a_list", "design_a_list"])
def test_design_without_predictions(tmp_path, committed):
    refused(post(tmp_path, committed=committed), "no sizing.vsph_mv")


def test_design_without_the_corner(tmp_path):
    refused(post(tmp_path, corner="tt_85c"), "no table for corner tt_85c")


def test_design_without_the_vref(tmp_path):
    refused(post(tmp_path, vref="0.75"), "no entry for vref 0.75 V", "tt_0c")


def test_vref_key_not_a_number(tmp_path):
    refused(post(tmp_path, committed=design({"tt_0c": {"0.65 V": 9.48}})), "'0.65 V'", "not a vref in volts")


def test_two_keys_for_one_vref(tmp_path):
    refused(post(tmp_path, committed=design({"tt_0c": {"0.65": 9.48, "0.650": 9.5}})), "2 entries for vref 0.65 V")


@pytest.mark.parametrize("value", ["9.48", 0, -9.48, float("nan"), None, True, [9.48]])
def test_prediction_not_a_positive_number(tmp_path, value):
    refused(post(tmp_path, committed=design({"tt_0c": {"0.65": value}})), "not a positive number", "tt_0c")
