import importlib.util
import json

import pytest

from spice_cases import ROOT

SPEC = importlib.util.spec_from_file_location("supply_table", ROOT / "doc" / "supply_table.py")
supply_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(supply_table)


def run_folder(tmp_path, cases):
    """A sign-off run folder with a supply run for each case, {folder name: figures printed}."""
    for name, values in cases.items():
        folder = tmp_path / "spec" / "supply" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    (tmp_path / "report.json").write_text(json.dumps({"version": "1.6c", "name": "comparator"}))
    return tmp_path


DIGEST = "0123456789ab"


def figures(high, high_at, low, low_at):
    return {"idd_out_high_ua": high, "idd_out_high_at_mv": high_at, "idd_out_low_ua": low, "idd_out_low_at_mv": low_at}


@pytest.mark.parametrize("order", [1, -1])
def test_each_case_keeps_its_own_figures(tmp_path, order):
    cases = dict(list({"ff_85c_vref_0.85": figures(144.65, 350.0, 142.96, 4.9),
                       "ss_0c": figures(124.04, -4.4, 118.57, 3.6)}.items())[::order])
    text = supply_table.table(run_folder(tmp_path, cases), {"version": "1.6c", "name": "comparator"}, DIGEST)
    assert "| ff_85c | 0.85 | 144.65 | vp at vdd | 142.96 | +4.9 mV |" in text
    assert "| ss_0c | 0.65 | 124.04 | -4.4 mV | 118.57 | +3.6 mV |" in text
    assert f"design {DIGEST}, the file designs/comparator.json" in text


def test_rows_in_the_order_of_the_corners(tmp_path):
    cases = {name: figures(140, 0, 130, 0) for name in ("ff_85c", "tt_85c", "tt_0c_vref_0.85", "tt_0c")}
    text = supply_table.table(run_folder(tmp_path, cases), {}, DIGEST)
    rows = [line.split(" | ")[:2] for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff")]
    assert rows == [["| tt_0c", "0.65"], ["| tt_0c", "0.85"], ["| tt_85c", "0.65"], ["| ff_85c", "0.65"]]


@pytest.mark.parametrize("at, said", [(-500.0, "vp at 0 V"), (-150.0, "-150.0 mV"), (150.0, "+150.0 mV"), (550.0, "vp at vdd")])
def test_rest_levels_are_named(at, said):
    assert supply_table.where(at, 0.65) == said


@pytest.mark.parametrize("log, said", [
    ("idd_out_high_ua = 140\nidd_out_high_at_mv = 1\nidd_out_low_ua = 130\n", "no idd_out_low_at_mv"),
    ("idd_out_high_ua = 14o\nidd_out_high_at_mv = 1\nidd_out_low_ua = 130\nidd_out_low_at_mv = 2\n", "not a number"),
    ("idd_out_high_ua = nan\nidd_out_high_at_mv = 1\nidd_out_low_ua = 130\nidd_out_low_at_mv = 2\n", "reads 'nan'"),
    ("Error: out must be both high and low on the sweeps\n", "no idd_out_high_ua"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, log, said):
    folder = tmp_path / "spec" / "supply" / "tt_0c"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    with pytest.raises(supply_table.TableError, match=said):
        supply_table.table(tmp_path, {}, DIGEST)


def test_a_run_without_supply_runs_fails(tmp_path):
    with pytest.raises(supply_table.TableError, match="no supply runs"):
        supply_table.table(tmp_path, {}, DIGEST)
    assert supply_table.main([str(tmp_path), str(tmp_path / "supply.md")]) == 1
    assert not (tmp_path / "supply.md").exists()


def test_a_folder_of_another_name_fails(tmp_path):
    (tmp_path / "spec" / "supply" / "corner_x").mkdir(parents=True)
    with pytest.raises(supply_table.TableError, match="gives no corner"):
        supply_table.table(tmp_path, {}, DIGEST)


def test_a_run_of_another_design_writes_nothing(tmp_path):
    run = run_folder(tmp_path, {"tt_0c": figures(140, 0, 130, 0)})
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "name": "comparator",
                                                 "inputs": {"build/spice/comparator.spice": "0" * 64}}))
    assert supply_table.main([str(run), str(tmp_path / "supply.md")]) == 1
    assert not (tmp_path / "supply.md").exists()
