import importlib.util
import json
import shutil

import pytest

from spice_cases import ROOT

SPEC = importlib.util.spec_from_file_location("result_table", ROOT / "doc" / "result_table.py")
result_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(result_table)

from indecomp.comparator import design_hash  # noqa: E402

# report.json and values.csv of the sign-off run of design 9a98a291eac8, with that design file
RUN = ROOT / "tests" / "fixtures" / "signoff_run"
DESIGN = RUN / "comparator.json"

# figures that the same run printed in the logs that the writer reads: the delay at 10 mV (rise, fall, None where
# the run gave no value), and the runs of the two faults
TEN_MV = {"tt_0c": (12.82658, 13.43605), "tt_85c": (18.3817, None), "ss_0c": (18.92108, 19.87278), "ss_85c": (None, None),
          "ff_0c": (8.90964, 9.299728), "ff_85c": (9.746042, 10.01534)}
NO_CLAMP = {"tt_0c": (4.920137, 3.952133), "tt_85c": (5.528422, 4.4715), "ss_0c": (5.403583, 4.42203),
            "ss_85c": (6.158981, 5.122869), "ff_0c": (4.453099, 3.469443), "ff_85c": (4.976006, 3.838543)}
WIDE = {"tt_0c": 24.949999887, "tt_85c": 28.299999891, "ss_0c": 25.149999837, "ss_85c": 29.949999849,
        "ff_0c": 23.949999895, "ff_85c": 25.349999806}


def log(folder, figures):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in figures.items() if value is not None))


def run_folder(tmp_path, ten_mv=TEN_MV):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(RUN / "report.json", run)
    shutil.copy(RUN / "values.csv", run / "spec")
    for corner, (rise, fall) in ten_mv.items():
        log(run / "spec" / "delay" / f"{corner}_od_0.01", {"tpd_rise_ns": rise, "tpd_fall_ns": fall})
    for corner, (rise, fall) in NO_CLAMP.items():
        log(run / "faults" / "no_clamp" / "run" / "spec" / "delay" / corner, {"tpd_rise_ns": rise, "tpd_fall_ns": fall})
    for corner, value in WIDE.items():
        log(run / "faults" / "wide_cross_pair" / "run" / "spec" / "trip" / corner, {"hysteresis_mv": value})
    return run


def edit(path, change):
    path.write_text(change(path.read_text()))


def report(run, change):
    found = json.loads((run / "report.json").read_text())
    change(found)
    (run / "report.json").write_text(json.dumps(found))


# the fixture run

def test_every_row_of_the_run(tmp_path):
    text = result_table.document(run_folder(tmp_path), DESIGN)
    for line in ("| delay_rise | at most 3 ns | 5.42 ns | ss_85c | out of reach |",
                 "| icmr_fall | at most 3 ns | 5.64 ns | ss_85c vref=0.5 | out of reach |",
                 "| hysteresis | 6 to 16 mV | 7.95 mV | ff_85c | met |",
                 "| offset | -10 to 10 mV | 6.92 mV | tt_85c, 3sigma of 40 samples | met |",
                 "| hysteresis_mismatch | 6 to 16 mV | 5.24 mV | tt_0c, 3sigma of 40 samples | missed (stretch) |",
                 "| delay_rise_10mv | at most 1.5 ns | 18.92 ns | ss_0c, 1 of 6 runs without a value | not measured (stretch) |",
                 "| chatter_up | exactly 1 | 1 | tt_0c | met (stretch) |",
                 "| delay_mismatch | at most 3 ns | 6.25 ns | tt_0c sample 36 | missed (stretch) |",
                 "| delay_fall_10mv, ns | 13.44 | no value | 19.87 | no value | 9.30 | 10.02 |",
                 "| offset | tt_85c | 40 | -6.71 mV | 6.92 mV | mean - 3 sigma, mean + 3 sigma |"):
        assert line in text, line
    assert "on design 9a98a291eac8, the file" in text


def test_the_change_of_a_fault_by_hand(tmp_path):
    # no_clamp at tt_0c: 4.102158 to 4.920137 ns is 0.817979 / 4.102158 = +19.94 %, and the falling edge 4.117881 to
    # 3.952133 ns is -4.03 %
    text = result_table.document(run_folder(tmp_path), DESIGN)
    assert "| delay_rise, ns | 4.10 to 4.92 (+19.9 %) |" in text
    assert "| delay_fall, ns | 4.12 to 3.95 (-4.0 %) |" in text
    assert "| hysteresis, mV | 9.15 to 24.95 (+172.7 %) |" in text
    assert "| wide_cross_pair | spec:hysteresis | caught |" in text
    assert "| no_clamp | spec:delay_rise | not caught |" in text


def test_the_committed_tables_name_the_committed_design():
    digest = design_hash(ROOT / "designs" / "comparator.json")
    for name in ("result.md", "supply.md"):
        assert f"design {digest}, the file designs/comparator.json" in (ROOT / "doc" / name).read_text(), name


def test_the_order_of_the_values_does_not_move_the_worst(tmp_path):
    first = result_table.document(run_folder(tmp_path / "a"), DESIGN)
    run = run_folder(tmp_path / "b")
    edit(run / "spec" / "values.csv", lambda text: "\n".join([text.splitlines()[0], *text.splitlines()[:0:-1]]) + "\n")
    again = result_table.document(run, DESIGN)
    rows = lambda text: text[text.index("## Rows"):text.index("## By corner")]
    assert rows(again) == rows(first)


# the worst of a row, unequal values in both orders

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("limits, values, expected", [
    ({"max": 3}, (2.9, 3.1), 3.1),
    ({"min": 6}, (5.9, 6.1), 5.9),
    ({"min": 6, "max": 16}, (6.5, 15.8), 15.8),
    ({"min": 6, "max": 16}, (5.99, 16.02), 16.02),
    ({"min": -10, "max": 10}, (-6.7, 6.9), 6.9),
])
def test_the_worst_case_is_the_one_of_least_margin(order, limits, values, expected):
    cases = [{"value": value} for value in values][::order]
    assert result_table.worst(cases, {"name": "row", **limits})["value"] == expected


def test_a_row_without_a_limit_fails():
    with pytest.raises(result_table.TableError, match="row has no limit"):
        result_table.worst([{"value": 1.0}], {"name": "row"})


def test_a_failed_row_without_a_record_is_missed(tmp_path):
    run = run_folder(tmp_path)
    report(run, lambda found: found["checks"]["spec"]["notes"].pop(0))
    assert "| delay_rise | at most 3 ns | 5.42 ns | ss_85c | missed |" in result_table.document(run, DESIGN)


# a run of another design, and inputs that must fail

def test_a_run_of_another_design_fails(tmp_path):
    run = run_folder(tmp_path)
    other = tmp_path / "comparator.json"
    other.write_text(DESIGN.read_text().replace('"w": "2.02 um"', '"w": "2.04 um"').replace('"r": 1.4028', '"r": 1.4167'))
    with pytest.raises(result_table.TableError, match="the run is of another design"):
        result_table.document(run, other)
    with pytest.raises(result_table.TableError, match="the run is of another design"):
        result_table.document(run, ROOT / "designs" / "comparator_nmos_buffer.json")


@pytest.mark.parametrize("change, said", [
    (lambda found: found["figures"].update({"spec.kickback": 1.0}), "row kickback: values.csv gives 1.0772 worst, the report 1"),
    (lambda found: found["inputs"].pop("build/spice/comparator.spice"), "no hash of build/spice/comparator.spice"),
    (lambda found: found.pop("verdict"), "the report has no verdict"),
    (lambda found: found["checks"].pop("faults"), "the report has no faults check"),
    (lambda found: found["checks"]["spec"]["notes"].append("something new"), "does not read: 'something new'"),
    (lambda found: found["checks"]["spec"]["notes"].pop(-1), "no state for the stretch row delay_mismatch"),
    (lambda found: found["checks"]["faults"]["items"].pop(0), "the fault wide_cross_pair of .* has no item"),
])
def test_a_garbled_report_fails(tmp_path, change, said):
    run = run_folder(tmp_path)
    report(run, change)
    with pytest.raises(result_table.TableError, match=said):
        result_table.document(run, DESIGN)


@pytest.mark.parametrize("change, said", [
    (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value"), "not a values file"),
    (lambda text: text.replace("delay_rise,tt_0c,4.102158", "delay_rise,tt_0c,4.1o2158"), "not a number: '4.1o2158'"),
    (lambda text: text.replace("delay_rise,tt_0c,4.102158", "delay_rise,tt_0c,nan"), "reads 'nan'"),
    (lambda text: text.replace("delay_rise,tt_0c,4.102158,ns", "delay_rise,tt_0c,4.102158,us"), "in 'us' where the limits give 'ns'"),
    (lambda text: text.replace("kickback,tt_0c,1.0175092627,mV,layout", "kickback,tt_0c,1.0175092627,mV,schematic"),
     "was run on the schematic netlist"),
    (lambda text: text.replace("kickback,tt_0c,", "kick,tt_0c,"), "row 'kick' is not in"),
    (lambda text: text.replace("kickback,tt_0c,", "kickback,tt 0c,"), "does not read: 'tt 0c'"),
    (lambda text: text.replace("kickback,tt_0c,1.0175092627,mV,layout", "kickback,tt_0c,1.0175092627,mV"), "4 fields"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("area,")) + "\n", "no figure of the row area"),
    (lambda text: "", "header 'missing'"),
])
def test_a_garbled_values_file_fails(tmp_path, change, said):
    run = run_folder(tmp_path)
    edit(run / "spec" / "values.csv", change)
    with pytest.raises(result_table.TableError, match=said):
        result_table.document(run, DESIGN)


@pytest.mark.parametrize("missing, said", [
    ("report.json", "can't read the report"),
    ("spec/values.csv", "can't read the values"),
    ("spec/delay/ff_0c_od_0.01/run.log", "can't read the run"),
    ("faults/no_clamp/run/spec/delay/ss_0c/run.log", "can't read the run"),
])
def test_a_missing_file_of_the_run_fails(tmp_path, missing, said):
    run = run_folder(tmp_path)
    (run / missing).unlink()
    with pytest.raises(result_table.TableError, match=said):
        result_table.document(run, DESIGN)


@pytest.mark.parametrize("log, line, said", [
    ("spec/delay/tt_0c_od_0.01/run.log", "tpd_rise_ns = 12.8z", "tpd_rise_ns is not a number: '12.8z'"),
    ("spec/delay/tt_0c_od_0.01/run.log", "tpd_fall_ns = nan", "tpd_fall_ns reads 'nan'"),
    ("faults/no_clamp/run/spec/delay/ss_0c/run.log", "tpd_rise_ns = 5.5", "tpd_rise_ns reads '5.5'"),
    ("faults/wide_cross_pair/run/spec/trip/ff_0c/run.log", "hysteresis_mv = 2o", "hysteresis_mv is not a number"),
])
def test_a_garbled_figure_in_a_run_fails(tmp_path, log, line, said):
    # a second, different value of a figure that the log already holds is garbled too
    run = run_folder(tmp_path)
    edit(run / log, lambda text: text + line + "\n")
    with pytest.raises(result_table.TableError, match=said):
        result_table.document(run, DESIGN)


def test_a_row_whose_every_run_gave_no_value(tmp_path):
    run = run_folder(tmp_path, {corner: (None, fall) for corner, (rise, fall) in TEN_MV.items()})
    report(run, lambda found: found["checks"]["spec"]["notes"].__setitem__(
        5, "stretch row delay_rise_10mv, not measured: 6 of 6 runs gave no value: at every corner"))
    text = result_table.document(run, DESIGN)
    assert "| delay_rise_10mv | at most 1.5 ns | no value | none of 6 runs | not measured (stretch) |" in text


def test_a_10_mv_run_that_disagrees_with_the_report_fails(tmp_path):
    # the report says that one rising run gave no value; a log with every value disagrees
    run = run_folder(tmp_path, TEN_MV | {"ss_85c": (20.0, None)})
    with pytest.raises(result_table.TableError, match="0 of its runs give no tpd_rise_ns"):
        result_table.document(run, DESIGN)


def test_a_failed_write_leaves_the_old_table(tmp_path):
    out = tmp_path / "result.md"
    out.write_text("kept\n")
    assert result_table.main([str(tmp_path / "none"), str(out)]) == 1
    assert out.read_text() == "kept\n"
