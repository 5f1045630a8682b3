import os
import struct

import pytest

from indecomp import spice
from spice_cases import BENCHES, CASES, LIMITS, corner, schematic, workdir

TINY = """tiny divider
vsupply vdd 0 {vdd}
rtop vdd mid 1k
rbottom mid 0 1k
.op
.end
"""


# corners

def test_corners_of_the_locked_limits():
    corners = spice.corners(LIMITS)
    assert sorted(corners) == ["ff_0c", "ff_85c", "ss_0c", "ss_85c", "tt_0c", "tt_85c"]
    typical = corners["tt_85c"]
    assert (typical.process, typical.vdd, typical.temp) == ("tt", 1.2, 85)
    assert dict(typical.params)["vref"] == 0.65
    assert dict(typical.changed(od=0.004, temp=27).params)["od"] == 0.004
    assert typical.changed(temp=27).temp == 27


def test_corners_of_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="can't read the corners"):
        spice.corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.2\n", "lacks"),
    ("[[corner]]\nname = 'x'\nprocess = 'slow'\nvdd = 1.2\ntemp = 0\n", "none of"),
    ("[[corner\n", "can't read"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
])
def test_corners_that_are_garbled(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.corners(path)


# deck assembly

def test_compose_places_models_seed_and_parameters():
    text = spice.compose(TINY, corner("ss_85c", od=0.004), seed=7)
    lines = text.split("\n")
    assert lines[0] == "tiny divider"
    assert any(line.startswith(".lib ") and line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert ".option seed=7" in lines and ".temp 85.0" in lines
    assert lines.count(".param od=0.004") == 2
    assert lines.index(".param od=0.004", lines.index(".op")) > lines.index(".op")
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1


def test_compose_limits_the_steps_of_every_deck():
    plain = spice.compose(TINY, corner(), steps=123).split("\n")
    assert plain[plain.index(".control") + 1] == "stop after 123"
    assert plain[plain.index(".control") + 2] == "run"
    own = spice.compose(TINY.replace(".end", ".control\nop\n.endc\n.end"), corner(), steps=45).split("\n")
    assert own.count(".control") == 1
    assert own[own.index(".control") + 1] == "stop after 45"


def test_compose_takes_mismatch_models():
    assert "mos_tt_mismatch" in spice.compose(TINY, corner(), mismatch=True)


@pytest.mark.parametrize("deck, message", [
    (".op\n.end\n", "no title"),
    ("\n\n", "no title"),
    ("title\n.op\n.end\nr1 a 0 1\n", "after its .end"),
    ("title\n.control\nop\n.endc\n.control\nop\n.endc\n", "more than one control"),
])
def test_compose_refuses_a_malformed_deck(deck, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.compose(deck, corner())


# environment (DR10)

def test_environment_forces_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    environment = spice.environment(tmp_path)
    assert environment["PDK"] == "ihp-sg13g2"
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path)
    assert environment["OMP_NUM_THREADS"] == "1"


def test_spiceinit_sets_one_thread_and_loads_the_kit_devices():
    lines = spice.spiceinit_lines()
    assert "set num_threads=1" in lines
    assert any(line.startswith("osdi ") and line.endswith("psp103.osdi") for line in lines)


def test_ngspice_reads_the_run_folder_spiceinit(workdir, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    deck = TINY.replace(".op\n", ".control\nop\necho threads $num_threads\n.endc\n")
    run = spice.run(deck, workdir, corner())
    assert "threads 1" in run.log.split("\n")
    assert "set num_threads=1" in (run.folder / ".spiceinit").read_text()


def test_same_result_whatever_kit_the_caller_names(workdir, monkeypatch):
    cell = schematic(workdir / "comparator.spice")
    results = []
    for name in ("nokit", os.environ.get("PDK"), None):
        if name is None:
            monkeypatch.delenv("PDK", raising=False)
        else:
            monkeypatch.setenv("PDK", name)
        run = spice.run(BENCHES / "supply.sp", workdir / "run", corner(), [cell])
        results.append((run.figure("idd_out_high_ua"), run.figure("idd_out_low_ua")))
    assert results[0] == results[1] == results[2]


# failures

def test_a_run_without_the_kit_root_fails(workdir, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.run(TINY, workdir, corner())


def test_a_run_without_ngspice_fails(workdir, monkeypatch):
    monkeypatch.setenv("PATH", str(workdir))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(TINY, workdir, corner())


def test_a_missing_cell_fails(workdir):
    with pytest.raises(spice.SpiceError, match="cell netlist .* is missing"):
        spice.run(TINY, workdir, corner(), [CASES / "absent.spice"])


@pytest.mark.parametrize("change, message", [
    (("rbottom mid 0 1k", "rbottom mid 0 {nothing}"), "ngspice failed"),
    (("rbottom mid 0 1k", "xbottom mid 0 absent_cell"), "ngspice failed"),
    (("rbottom mid 0 1k", "mbottom mid mid 0 0 no_such_model"), "ngspice failed"),
    ((".op\n", ""), "ran no analysis"),
    ((".op\n", ".op\n.temp 27\n"), "not at 0 C"),
])
def test_a_broken_deck_fails(workdir, change, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(TINY.replace(*change), workdir, corner())


def test_a_run_past_its_step_limit_fails(workdir):
    deck = TINY.replace(".op", "vpulse in 0 pulse(0 1 1n 1n 1n 5n 10n)\nrin in 0 1k\n.tran 10p 100n")
    assert spice.run(deck, workdir, corner(), steps=20000).log
    with pytest.raises(spice.SpiceError, match="limit of 100 steps"):
        spice.run(deck, workdir, corner(), steps=100)


def test_a_failed_measure_has_no_value(workdir):
    deck = TINY.replace(".op", "vpulse in 0 pulse(0 1 1n 1n 1n 5n 10n)\nrin in 0 1k\n.tran 10p 20n\n"
                               ".meas tran seen when v(in)=0.5 rise=1\n.meas tran unseen when v(in)=2 rise=1")
    run = spice.run(deck, workdir, corner())
    assert run.values["seen"] == pytest.approx(1.5e-9, rel=1e-3)
    assert run.failed == ["unseen"] and "unseen" not in run.values
    with pytest.raises(spice.SpiceError, match="unseen has no value, because its measure failed"):
        run.figure("unseen")
    with pytest.raises(spice.SpiceError, match="never_printed has no value, because it was not printed"):
        run.figure("never_printed")


@pytest.mark.parametrize("raw", [False, True])
def test_a_deck_without_a_control_block_runs_once(workdir, raw):
    deck = TINY.replace(".op", "vpulse in 0 pulse(0 1 1n 1n 1n 5n 10n)\nrin in 0 1k\n.tran 10p 20n\n"
                               ".meas tran seen when v(in)=0.5 rise=1")
    run = spice.run(deck, workdir, corner(), raw=raw)
    assert run.log.count("No. of Data Rows") == 1
    assert run.values["seen"] == pytest.approx(1.5e-9, rel=1e-3)
    assert (run.raw is not None) is raw


def test_a_deck_with_its_own_control_block_keeps_it():
    text = spice.compose(TINY.replace(".op", ".control\nop\nprint v(mid)\n.endc"), corner())
    assert "quit" not in text


# log and raw readers

def test_values_read_only_plain_numbers():
    log = "\n".join(["first = 1.5e+00", "  second   =  -2", "third = nan", "fourth = failed", "Stack = 0 bytes.",
                     "fifth = 3e-9 targ= 4e-9 trig= 1e-9", "v(out)[0] = 1.0", "first = 2.5"])
    assert spice.values(log) == {"first": 2.5, "second": -2.0, "fifth": 3e-9}


def test_failed_measures_are_named():
    log = "Error: measure  late  find(AT) : out of interval\n .meas tran other when v(a)=1 failed!\nerror: measure x no such vector\n"
    assert spice.failed_measures(log) == ["late", "other"]
    assert spice.errors(log) == ["error: measure x no such vector"]


@pytest.mark.parametrize("line", [
    "Error: unknown model type sg13_lv_nmosx", "Timestep too small; time = 1e-09", "Warning from checkvalid: v(out) is nan",
    "Warning: upper limit of pwl reached", "doAnalyses: Too many iterations without convergence", "Undefined parameter [od]",
])
def test_errors_in_a_log(line):
    assert spice.errors(f"Circuit: t\n{line}\nvalue = 1\n") == [line]


def raw_file(path, names, rows, points=None):
    header = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points if points is not None else len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def test_read_raw(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(out)"], [(0, 0.1), (1e-9, 0.2), (2e-9, 1.1)])
    assert spice.read_raw(path) == {"time": [0, 1e-9, 2e-9], "v(out)": [0.1, 0.2, 1.1]}


def test_read_raw_that_stops_short(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(out)"], [(0, 0.1)], points=3)
    with pytest.raises(spice.SpiceError, match="stops short of 3 points"):
        spice.read_raw(path)


@pytest.mark.parametrize("content, message", [
    (b"Title: t\nValues:\n0 1\n", "no binary section"),
    (b"Title: t\nBinary:\n", "lacks its flags"),
    (b"", "no plot"),
])
def test_read_raw_that_is_garbled(tmp_path, content, message):
    path = tmp_path / "a.raw"
    path.write_bytes(content)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_raw(path)


def test_read_raw_that_is_missing(tmp_path):
    with pytest.raises(spice.SpiceError, match="can't read the raw file"):
        spice.read_raw(tmp_path / "absent.raw")
