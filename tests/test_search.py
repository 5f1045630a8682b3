import json
import math
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from indecomp import gmid, search, sizing, spice
from indecomp.comparator import Comparator
from spice_cases import CASES, DESIGN, DUT, LIMITS, ROOT, bench, corner, extracted, netlist, workdir  # noqa: F401

NMOS_DESIGN = ROOT / "designs" / "comparator_nmos_buffer.json"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
# the committed design before the global search, with the PMOS buffer of Figure 27.9
BEFORE = CASES / "comparator_before_search.json"
# the committed design of 166495f with a predriver, the start of the loop that mended the supply
PREDRIVER = CASES / "comparator_predriver_start.json"
STARTS = [DESIGN, NMOS_DESIGN, BEFORE, PREDRIVER]


@pytest.fixture(scope="module")
def kits(tmp_path_factory):
    """Tables at the typical corners for every length of the designs here and of the buffer's bias."""
    folder = tmp_path_factory.mktemp("gmid")
    lengths = {instance.device.l_um for path in STARTS for instance in Comparator.load(path).instances()}
    gmid.build(LIMITS, folder, lengths=tuple(sorted(lengths | {1.0, 2.0})), corners=sizing.TYPICAL, workers=2)
    corners = spice.corners(LIMITS)
    return {name: sizing.Kit(corners[name], gmid.load(sizing.NMOS, name, folder), gmid.load(sizing.PMOS, name, folder))
            for name in sizing.TYPICAL}


def figures(**changes) -> search.Figures:
    """A candidate that meets every constraint, with some figures changed."""
    base = search.Figures(vsph_mv={"tt_0c 0.5": 8.0, "ff_85c 0.65": 7.5, "ss_85c 0.85": 12.0}, supply_ua=140.0,
                          headroom_mv={"pair": 20.0, "tail": 20.0, "copies": 100.0, "buffer_tail": 20.0},
                          upper_trip_mv=18.0, offset_model_mv=8.0, area_um2=1500.0,
                          delay_ns={f"{name} {vref:g}": [4.0, 4.0] for name, vref in search.DELAY_CASES})
    return replace(base, **changes)


def record(index, delay, offset, **changes) -> dict:
    found = figures(**changes)
    found.delay_ns = {key: [delay, delay - 0.1] for key in found.delay_ns}
    found.offset_model_mv = offset
    return {"index": index, "name": f"p{index}", "x": [], "figures": vars(found), "objective": delay, "cpu_s": 1.0}


# the vector of sizes

@pytest.mark.parametrize("path", STARTS)
def test_encode_then_decode_gives_the_design_back(path, kits):
    design = Comparator.load(path)
    again = search.decode(search.encode(design, kits), design, kits)
    assert {key: value for key, value in again.record()["buffer"].items() if key != "tail"} == \
        {key: value for key, value in design.record()["buffer"].items() if key != "tail"}
    # the tail comes back from its current, which decode draws within 1 %
    assert again.buffer.tail.ng == design.buffer.tail.ng
    assert again.buffer.tail.w_um == pytest.approx(design.buffer.tail.w_um, rel=0.011)
    for key in ("bias", "preamp", "clamp", "copies", "inverter"):
        assert again.record()[key] == design.record()[key], key
    # a design without a predriver starts from the least one of the space
    least = {name: search.SPACE[search.NAMES.index(f"predriver_{name}_w")].low for name in ("n", "p")}
    expected = design.record().get("predriver") or {name: {"w": f"{least[name]:g} um"} for name in ("n", "p")}
    for name in ("n", "p"):
        assert again.record()["predriver"][name]["w"] == expected[name]["w"], name
    # the cross-coupled pair is drawn as the diodes until it is fitted
    assert again.decision.diode == design.decision.diode and again.decision.ratio == 1.0


def test_decode_keeps_the_pair_fingers_inside_the_tables(kits):
    x = search.encode(Comparator.load(DESIGN), kits)
    x[search.NAMES.index("pair_w")], x[search.NAMES.index("pair_finger")] = 63.0, 5.0
    pair = search.decode(x, Comparator.load(DESIGN), kits).preamp.pair
    assert pair.ng % 4 == 0 and pair.w_um / pair.ng <= search.PAIR_FINGER_MAX_UM


def test_decode_refuses_a_short_vector(kits):
    with pytest.raises(search.SearchError, match="a vector of 3 sizes"):
        search.decode([0.0, 1.0, 2.0], Comparator.load(DESIGN), kits)


def test_decode_draws_either_buffer_form(kits):
    x = search.encode(Comparator.load(NMOS_DESIGN), kits)
    x[search.NAMES.index("polarity")] = 1.0
    nmos = search.decode(x, Comparator.load(DESIGN), kits)
    assert nmos.buffer.polarity == "nmos" and nmos.bias.sink is None and nmos.buffer.tail.polarity == "n"
    x = search.encode(Comparator.load(DESIGN), kits)
    x[search.NAMES.index("polarity")] = 0.0
    pmos = search.decode(x, Comparator.load(NMOS_DESIGN), kits)
    assert pmos.buffer.polarity == "pmos" and pmos.bias.sink is not None and pmos.buffer.tail.polarity == "p"


def test_an_nmos_point_decodes_on_the_committed_design(kits):
    # the committed design's MB0 is 12 um and the NMOS point's 8 um; the buffer tail mirrors the point's own
    point = Comparator.load(NMOS_DESIGN)
    again = search.decode(search.encode(point, kits), Comparator.load(DESIGN), kits)
    assert again.record()["bias"] == point.record()["bias"]
    for key in ("pair", "load"):
        assert again.record()["buffer"][key] == point.record()["buffer"][key], key
    tail = again.buffer.tail
    assert (tail.model, tail.ng, tail.l_um) == (point.buffer.tail.model, point.buffer.tail.ng, point.buffer.tail.l_um)
    assert tail.w_um == pytest.approx(point.buffer.tail.w_um, rel=0.011)


def test_decode_refuses_an_nmos_tail_without_headroom(kits):
    """The PMOS point's decision devices hold vop near 0.45 V, where an NMOS pair leaves its tail no drain voltage."""
    x = search.encode(Comparator.load(DESIGN), kits)
    x[search.NAMES.index("polarity")] = 1.0
    with pytest.raises(sizing.SizingError, match="buffer.tail: .* does not follow its width"):
        search.decode(x, Comparator.load(DESIGN), kits)


def test_decode_refuses_missing_typical_tables(kits):
    with pytest.raises(sizing.SizingError, match="needs the tables of tt_85c"):
        search.decode(search.encode(Comparator.load(DESIGN), kits), Comparator.load(DESIGN), {"tt_0c": kits["tt_0c"]})


# second simulation of the tail current: the decoded design's MBT at balance in an operating point at tt and
# 27 C, where the model takes the mean of tt_0c and tt_85c. The old decode, 1.6 um a microampere for any MB0,
# drew 8 uA at MB0 12 um as 5.4 uA
TAIL_DECK = "buffer tail current at balance\n" + DUT + """.control
op
let mbt_ua = abs(@n.xdut.xmbt.nsg13_lv_MODEL[ids])*1e6
print mbt_ua
.endc
.end
"""


@pytest.mark.parametrize("form, path", [("pmos", DESIGN), ("nmos", NMOS_DESIGN)])
@pytest.mark.parametrize("choice", range(len(search.SPACE[search.NAMES.index("bias_w")].choices)))
def test_the_decoded_tail_carries_its_current(workdir, kits, form, path, choice):
    design = Comparator.load(path)
    x = search.encode(design, kits)
    x[search.NAMES.index("bias_w")] = choice
    x[search.NAMES.index("buffer_tail_ua")] = 16.0
    decoded = search.decode(x, design, kits)
    assert decoded.buffer.polarity == form
    cell = netlist(decoded, workdir / "comparator.spice")
    deck = TAIL_DECK.replace("MODEL", decoded.buffer.tail.model[-4:])
    run = spice.run(deck, workdir / "op", corner("tt_0c").changed(temp=27), [cell])
    assert run.figure("mbt_ua") == pytest.approx(16.0, rel=0.05)


# constraints, each with a case just past its limit and one just inside

@pytest.mark.parametrize("change, short", [
    ({"vsph_mv": {"a": 6.99, "b": 10.0}}, "vsph"), ({"vsph_mv": {"a": 7.01, "b": 10.0}}, None),
    ({"vsph_mv": {"a": 8.0, "b": 15.01}}, "vsph"), ({"vsph_mv": {"a": 8.0, "b": 14.99}}, None),
    ({"supply_ua": 147.01}, "supply"), ({"supply_ua": 146.99}, None),
    ({"upper_trip_mv": 20.0}, "upper_trip"), ({"upper_trip_mv": 19.99}, None),
    ({"area_um2": 4000.01}, "area"), ({"area_um2": 3999.99}, None),
])
def test_each_constraint_just_past_and_just_inside(change, short):
    found = search.shortfalls(figures(**change))
    assert set(found) == ({short} if short else set())


@pytest.mark.parametrize("group", ["pair", "tail", "copies", "buffer_tail"])
@pytest.mark.parametrize("margin, short", [(1.99, True), (2.01, False)])
def test_each_headroom_constraint_at_its_margin(group, margin, short):
    headroom = {"pair": 20.0, "tail": 20.0, "copies": 100.0, "buffer_tail": 20.0} | {group: margin}
    found = search.shortfalls(figures(headroom_mv=headroom))
    assert ("headroom" in found) is short
    if short:
        assert found["headroom"] == pytest.approx(0.01)


@pytest.mark.parametrize("offset, added", [(9.6, 0.2), (9.4, 0.0)])
def test_the_offset_model_is_penalised_over_its_limit(offset, added):
    # 2 ns for each mV over the limit
    unjudged = search.objective(figures(offset_model_mv=None), 9.5)
    assert search.objective(figures(offset_model_mv=offset), 9.5) == pytest.approx(unjudged + added)


@pytest.mark.parametrize("missing", [{"supply_ua": None}, {"headroom_mv": None}, {"vsph_mv": None},
                                     {"vsph_mv": {"a": 8.0, "b": None}}, {"upper_trip_mv": None},
                                     {"headroom_mv": {"pair": None, "tail": 20.0, "copies": 20.0, "buffer_tail": 20.0}}])
def test_a_missing_figure_is_never_a_pass(missing):
    found = search.shortfalls(figures(**missing))
    assert found and all(math.isinf(value) for value in found.values())
    assert search.penalty(found) >= search.MISSING_NS


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_groups_take_the_least_of_their_cases(order):
    def runs(low):
        values = {f"{device}_headroom_mv_{vref}": 50.0 for device in ("m1", "m2", "mb1", "m3c", "m4c", "mbt")
                  for vref in ("050", "065", "085")}
        return values | {"mb1_headroom_mv_050": low, "m2_headroom_mv_085": low - 1}
    names = list(search.HEADROOM_CORNERS)
    lows = dict(zip(names, [30.0, -4.0][::order] + [40.0] * (len(names) - 2)))
    groups = search.headroom_groups({name: runs(lows[name]) for name in names})
    assert groups["tail"] == -4.0 and groups["pair"] == -5.0 and groups["copies"] == 50.0


# every case of each group written out, so that a group that drops a corner, a vref or a device is caught
TEN = ("tt_0c", "tt_85c", "ss_0c", "ss_85c", "ff_0c", "ff_85c", "sf_0c", "sf_85c", "fs_0c", "fs_85c")
SIX = TEN[:6]
THREE = ("050", "065", "085")
GROUP_CASES = ([("pair", name, "085", device) for name in TEN for device in ("m1", "m2")]
               + [("tail", name, "050", "mb1") for name in TEN]
               + [("copies", name, vref, device) for name in SIX for vref in THREE for device in ("m3c", "m4c")]
               + [("buffer_tail", name, vref, "mbt") for name in SIX for vref in THREE])
# cases that no group reads
OUTSIDE = [(None, "tt_0c", "050", "m1"), (None, "ss_0c", "065", "m2"), (None, "ss_0c", "085", "mb1"),
           (None, "sf_0c", "050", "m3c"), (None, "fs_85c", "085", "m4c"), (None, "sf_85c", "050", "mbt")]


@pytest.mark.parametrize("group, name, vref, device", [pytest.param(*case, id="-".join(map(str, case)))
                                                       for case in GROUP_CASES + OUTSIDE])
def test_each_headroom_case_reaches_its_group(group, name, vref, device):
    runs = {corner_name: {f"{each}_headroom_mv_{level}": 50.0 for each in ("m1", "m2", "mb1", "m3c", "m4c", "mbt")
                          for level in THREE} for corner_name in TEN}
    runs[name][f"{device}_headroom_mv_{vref}"] = -3.0
    expected = {each: 50.0 for each in ("pair", "tail", "copies", "buffer_tail")}
    if group:
        expected[group] = -3.0
    assert search.headroom_groups(runs) == expected


def test_headroom_groups_with_a_case_missing():
    groups = search.headroom_groups({"tt_0c": {"m1_headroom_mv_085": 10.0}})
    assert set(groups.values()) == {None}


# the offset model and the upper trip point

@pytest.mark.parametrize("sigmas", [(2.0, 3.0), (3.0, 2.0)], ids=["tt_85c_worse", "tt_0c_worse"])
def test_the_offset_model_takes_the_worse_typical_corner(monkeypatch, tmp_path, sigmas):
    # stand-in kits by name; ff_85c is wider still and must not count
    by_kit = {"tt_0c": sigmas[0], "tt_85c": sigmas[1], "ff_85c": 10.0}
    monkeypatch.setattr(search, "offset_sigma", lambda design, kit, mismatch: {"total": by_kit[kit]})
    evaluator = search.Evaluator(LIMITS, CROSSINGS, tmp_path / "tables", DESIGN, tmp_path)
    evaluator._kits = {name: name for name in by_kit}
    evaluator.mismatch = None
    assert evaluator.offset_model(Comparator.load(DESIGN)) == pytest.approx(9.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_upper_trip_takes_the_widest_typical_window(order):
    windows = dict([("tt_0c 0.5", 11.5), ("tt_85c 0.5", 9.0)][::order]) | {"ff_85c 0.5": 14.0}
    assert search.upper_trip(windows, 8.0) == pytest.approx(19.5)


@pytest.mark.parametrize("windows", [{"tt_0c 0.5": None, "tt_85c 0.5": 9.0, "ff_85c 0.5": 14.0},
                                     {"tt_85c 0.5": 9.0, "ff_85c 0.5": 14.0}, {"ff_85c 0.5": 14.0}, {}])
def test_the_upper_trip_without_a_typical_window_is_missing(windows):
    assert search.upper_trip(windows, 8.0) is None


def test_the_tail_constraint_fires_on_the_design_before_the_search(workdir, tmp_path):
    # MB1 of the design before the search is 5.3 mV short of saturation at ss_0c with vref 0.5 V (DR26);
    # the deck of three vrefs gives the same figure as the one-vref headroom bench
    cell = netlist(Comparator.load(BEFORE), tmp_path / "comparator.spice")
    three = spice.run(search.BENCHES / "headroom_vrefs.sp", workdir / "three", corner("ss_0c"), [cell]).values
    one = bench("headroom", cell, workdir / "one", corner("ss_0c", vref=0.5)).figure("mb1_headroom_mv")
    assert three["mb1_headroom_mv_050"] == pytest.approx(one, abs=0.01)
    assert three["mb1_headroom_mv_050"] < 0
    found = search.shortfalls(figures(headroom_mv={"pair": 20.0, "tail": three["mb1_headroom_mv_050"], "copies": 100.0,
                                                   "buffer_tail": 20.0}))
    assert "headroom" in found


# the delay, the choice and the front

@pytest.mark.parametrize("rise, fall", [(4.1, 3.9), (3.9, 4.1)])
def test_worst_delay_of_either_edge(rise, fall):
    delays = {f"{name} {vref:g}": [3.0, 3.0] for name, vref in search.DELAY_CASES} | {"ss_85c 0.5": [rise, fall]}
    assert search.worst_delay(delays) == 4.1


def test_a_missing_edge_or_case_has_no_worst():
    delays = {f"{name} {vref:g}": [3.0, 3.0] for name, vref in search.DELAY_CASES}
    assert search.worst_delay(delays | {"sf_85c 0.5": [3.0, None]}) is None
    assert search.worst_delay(dict(list(delays.items())[1:])) is None
    assert search.worst_delay(None) is None


@pytest.mark.parametrize("order", [1, -1])
def test_choose_the_least_delay_within_the_offset(order):
    records = [record(0, 4.3, 7.0), record(1, 4.1, 8.0), record(2, 3.9, 8.2)][::order]
    assert search.choose(records)["name"] == "p1"


@pytest.mark.parametrize("order", [1, -1])
def test_choose_passes_over_a_candidate_short_of_a_constraint(order):
    records = [record(0, 4.3, 7.0), record(1, 4.1, 7.0, supply_ua=147.5)][::order]
    assert search.choose(records)["name"] == "p0"


@pytest.mark.parametrize("order", [1, -1])
def test_choose_among_equal_delays_takes_the_lower_offset(order):
    records = [record(0, 4.1, 7.5), record(1, 4.1, 7.0)][::order]
    assert search.choose(records)["name"] == "p1"


@pytest.mark.parametrize("order", [1, -1])
def test_choose_by_the_pooled_offset(order):
    records = [record(0, 4.1, 7.0), record(1, 4.0, 7.5)]
    records[0]["figures"]["pooled_offset_mv"], records[1]["figures"]["pooled_offset_mv"] = 8.0, 8.2
    assert search.choose(records[::order], "pooled_offset_mv")["name"] == "p0"


def test_choose_refuses_when_nothing_meets():
    with pytest.raises(search.SearchError, match="no candidate"):
        search.choose([record(0, 4.0, 9.0), record(1, 4.0, 7.0, supply_ua=None)])


@pytest.mark.parametrize("order", [1, -1])
def test_front_keeps_the_points_that_nothing_beats(order):
    records = [record(0, 4.5, 7.0), record(1, 4.6, 7.5), record(2, 4.2, 8.0), record(3, 4.0, 9.0),
               record(4, 4.1, 9.5)][::order]
    assert [item["name"] for item in search.front(records)] == ["p0", "p2", "p3"]


@pytest.mark.parametrize("order", [1, -1])
def test_front_drops_an_equal_delay_of_more_offset(order):
    records = [record(0, 4.2, 7.5), record(1, 4.2, 8.0), record(2, 4.0, 8.5)][::order]
    assert [item["name"] for item in search.front(records)] == ["p0", "p2"]


# the search itself, with a cheap objective in place of the evaluator

def cheap(x):
    x = np.asarray(x, dtype=float)
    value = float(np.sum((x - np.array([(a + b) / 2 for a, b in (v.bounds for v in search.SPACE)])) ** 2))
    return {"name": search.point_name(x), "x": list(x), "figures": {}, "objective": value, "cpu_s": 0.0, "note": ""}


def test_the_same_seed_gives_the_same_search(tmp_path, kits):
    start = [search.encode(Comparator.load(DESIGN), kits)]
    first = search.search(cheap, tmp_path / "a.jsonl", 40, 8, 3, start, say=lambda text: None)
    again = search.search(cheap, tmp_path / "b.jsonl", 40, 8, 3, start, say=lambda text: None)
    other = search.search(cheap, tmp_path / "c.jsonl", 40, 8, 4, start, say=lambda text: None)
    assert [item["x"] for item in first] == [item["x"] for item in again]
    assert [item["x"] for item in first] != [item["x"] for item in other]
    assert len(first) == 40 and first[0]["x"] == pytest.approx(list(start[0]), abs=1e-9)
    assert search.read_log(tmp_path / "a.jsonl") == first


def test_the_search_converges_on_a_cheap_objective(tmp_path):
    records = search.search(cheap, tmp_path / "log.jsonl", 240, 24, 5, [], say=lambda text: None)
    rows = search.convergence(records, 24)
    assert [best for _, best in rows] == sorted((best for _, best in rows), reverse=True)
    assert rows[-1][1] < rows[0][1]


def test_the_search_refuses_too_few_evaluations(tmp_path):
    with pytest.raises(search.SearchError, match="fewer than two generations"):
        search.search(cheap, tmp_path / "log.jsonl", 10, 8, 1, [])


@pytest.mark.parametrize("text, said", [("", "no record"), ("{not json\n", "not a record"),
                                        ('{"index": 0}\n', "has no name")])
def test_a_garbled_log_fails(tmp_path, text, said):
    (tmp_path / "points.jsonl").write_text(text)
    with pytest.raises(search.SearchError, match=said):
        search.read_log(tmp_path / "points.jsonl")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(search.SearchError, match="can't read"):
        search.read_log(tmp_path / "none.jsonl")


# missing or garbled inputs of the sizing

def size(tmp_path, limits=LIMITS, tables=None):
    return search.size(limits, CROSSINGS, tables or tmp_path / "none", [DESIGN], tmp_path / "work", 16, 8, 1, 1, 1,
                       0.1, "indecomp size")


def test_size_without_tables_names_them(tmp_path):
    with pytest.raises(search.SearchError, match="gm/ID table folder .* is missing; build it with indecomp gmid"):
        size(tmp_path)


def test_size_with_a_garbled_table_names_it(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    for name in spice.corners(LIMITS):
        for model in (sizing.NMOS, sizing.PMOS):
            (tables / f"{model}_{name}.npz").write_bytes(b"not a table")
    with pytest.raises(sizing.SizingError, match="sg13_lv_nmos"):
        size(tmp_path, tables=tables)


def test_size_without_a_limits_file_names_it(tmp_path):
    with pytest.raises(search.SearchError, match="limits file .* is missing"):
        size(tmp_path, limits=tmp_path / "none.toml")


def test_size_with_a_garbled_limits_file_names_it(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = ")
    (tmp_path / "tables").mkdir()
    with pytest.raises(spice.SpiceError, match="can't read the corners"):
        size(tmp_path, limits=garbled, tables=tmp_path / "tables")


def test_size_command_writes_nothing_without_tables(tmp_path):
    out = tmp_path / "design.json"
    done = subprocess.run([sys.executable, "-m", "indecomp.cli", "size", "--tables", str(tmp_path / "none"),
                           "--work", str(tmp_path / "work"), "-o", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "indecomp gmid" in done.stderr and not out.exists()


# the lumped netlist

EXTRACTED = """* comparator, extracted
.subckt comparator vp vm out ibias vdd vss
X0 vss__l1 ibias__l2 tail__a1 vss__l3 sg13_lv_nmos w=1u l=2u
R0 tail__a1 tail__a2 12.5
C0 tail__a1 vss__l1 1.5f
C1 tail__a1 tail__a2 0.2f
.ends
"""


def test_lumped_merges_the_pieces_and_shorts_the_resistors():
    text = search.lumped(EXTRACTED)
    assert "X0 vss ibias tail vss sg13_lv_nmos w=1u l=2u" in text
    assert "C0 tail vss 1.5f" in text
    assert "R0" not in text and "C1" not in text


@pytest.mark.parametrize("line, said", [("X1 a b sg13_lv_nmos w=1u", "four nets"), ("C2 a b", "not C NET NET VALUE"),
                                        ("L1 a b 1n", "neither a device"), ("+ w=2u", "continued line")])
def test_lumped_refuses_what_it_can_not_read(line, said):
    with pytest.raises(search.SearchError, match=said):
        search.lumped(EXTRACTED.replace(".ends", line + "\n.ends"))


def test_lumped_refuses_a_netlist_without_devices():
    with pytest.raises(search.SearchError, match="no device"):
        search.lumped("* empty\n.subckt comparator a b\n.ends\n")


def test_the_evaluator_against_the_full_extraction(workdir, tmp_path):
    """Second simulation of the search's delay: the lumped netlist with the short windows against the extracted
    netlist with the delay bench, at ss_85c with vref 0.5 V on the NMOS-buffer point, within 3 % on each edge."""
    full = extracted(NMOS_DESIGN, tmp_path)
    lumped = tmp_path / "lumped.spice"
    lumped.write_text(search.lumped(full.read_text()))
    at = corner("ss_85c", vref=0.5)
    reference = spice.run(search.BENCHES / "delay.sp", workdir / "full", at, [full])
    evaluator = spice.run(search.BENCHES / "delay_search.sp", workdir / "lumped", at, [lumped])
    for edge in ("tpd_rise_ns", "tpd_fall_ns"):
        assert evaluator.figure(edge) == pytest.approx(reference.figure(edge), rel=0.03), edge


def test_the_tables_hold_every_length_that_the_search_can_choose():
    from indecomp import gmid
    chosen = {value for variable in search.SPACE if variable.choices and variable.name.endswith("_l") for value in variable.choices}
    # the inverter at 0.13 um, the bias mirrors at 2 um and the PMOS buffer's tail at 1 um
    assert chosen | {0.13, 1.0, 2.0} <= set(gmid.LENGTHS)
    assert {0.45, 0.6} <= chosen


# the pooled offset, with the runs replaced by fixed figures

def test_pooled_offset_by_hand(monkeypatch, tmp_path):
    # samples -1, 0 and 1 mV at tt_0c, with the mean moved up by 2 mV at tt_85c
    def fixed(job):
        _, at, folder, seed = job
        return (seed % 3 - 1) + (2.0 if at.name == "tt_85c" else 0.0), 0.5
    monkeypatch.setattr(search, "_offset_sample", fixed)
    monkeypatch.setattr(search, "OFFSET_SAMPLES", 3)
    corners = {name: spice.corners(LIMITS)[name] for name in ("tt_0c", "tt_85c")}
    found, seconds = search.pooled_offset(tmp_path / "cell.spice", corners, tmp_path)
    assert seconds == pytest.approx(18 * 0.5)
    # nine samples of -1, 0 and 1: mean 0 and sample sigma sqrt(6 / 8)
    assert found["tt_0c"] == pytest.approx(3 * math.sqrt(6 / 8))
    assert found["tt_85c"] == pytest.approx(2 + 3 * math.sqrt(6 / 8))


def test_pooled_offset_of_a_negative_mean(monkeypatch, tmp_path):
    monkeypatch.setattr(search, "_offset_sample", lambda job: (job[3] % 3 - 3.0, 0.0))
    monkeypatch.setattr(search, "OFFSET_SAMPLES", 3)
    found, _ = search.pooled_offset(tmp_path / "cell.spice", {"tt_0c": spice.corners(LIMITS)["tt_0c"]}, tmp_path)
    # samples of -3, -2 and -1 mV: mean -2 and sample sigma sqrt(6 / 8)
    assert found["tt_0c"] == pytest.approx(2 + 3 * math.sqrt(6 / 8))


def test_pooled_offset_seeds(monkeypatch, tmp_path):
    seeds = []

    def kept(job):
        seeds.append(job[3])
        return 1.0, 0.0
    monkeypatch.setattr(search, "_offset_sample", kept)
    monkeypatch.setattr(search, "OFFSET_SAMPLES", 3)
    search.pooled_offset(tmp_path / "cell.spice", {"tt_0c": spice.corners(LIMITS)["tt_0c"]}, tmp_path)
    assert sorted(seeds) == [1001, 1002, 1003, 2001, 2002, 2003, 3001, 3002, 3003]


def test_pooled_offset_with_a_sample_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(search, "_offset_sample", lambda job: (None if job[3] == 2002 else 1.0, 0.0))
    monkeypatch.setattr(search, "OFFSET_SAMPLES", 3)
    with pytest.raises(search.SearchError, match="1 samples at tt_0c gave no offset"):
        search.pooled_offset(tmp_path / "cell.spice", {"tt_0c": spice.corners(LIMITS)["tt_0c"]}, tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_pooled_runs_go_to_the_points_nearest_the_aim(order):
    points = [record(0, 4.0, 9.2), record(1, 4.2, 8.6), record(2, 4.4, 8.0), record(3, 4.6, 7.5), record(4, 4.9, 6.9)][::order]
    assert [item["name"] for item in search.to_pool(points, 2)] == ["p2", "p1"]
    assert "p0" not in [item["name"] for item in search.to_pool(points, 5)]


def test_size_chooses_by_the_pooled_offset(monkeypatch, tmp_path, kits):
    # the faster point meets the aim by its model and not pooled. Each point's pooled figures are left in the
    # work folder as an earlier run would have, so nothing is simulated
    work = tmp_path / "work"
    (work / "pooled").mkdir(parents=True)
    design = Comparator.load(DESIGN).record()
    points = [record(0, 4.0, 8.0), record(1, 4.3, 7.5)]
    for point, pooled in zip(points, (8.5, 7.9)):
        point["design"] = design
        (work / "pooled" / f"{point['name']}.json").write_text(
            json.dumps({"offset_mv": {"tt_0c": pooled - 0.2, "tt_85c": pooled}, "cpu_s": 1.0}))
    log = work / "points.jsonl"
    log.write_text("".join(json.dumps(point) + "\n" for point in points))
    monkeypatch.setattr(search, "load_kits", lambda limits, tables: kits)
    monkeypatch.setattr(search, "describe", lambda design, chosen, *rest: chosen)
    (tmp_path / "tables").mkdir()
    chosen = search.size(LIMITS, CROSSINGS, tmp_path / "tables", [DESIGN], work, 16, 8, 1, 1, 2, None, "indecomp size",
                         say=lambda text: None, from_log=log)
    assert chosen["name"] == "p1" and chosen["figures"]["pooled_offset_mv"] == 7.9


@pytest.mark.parametrize("order", [1, -1])
def test_a_refinement_starts_from_the_best_designs(order):
    design = Comparator.load(DESIGN).record()
    records = [{"index": 0, "objective": 7.0, "design": design}, {"index": 1, "objective": 6.0, "design": None},
               {"index": 2, "objective": 6.5, "design": Comparator.load(NMOS_DESIGN).record()}][::order]
    best = search.best_designs(records, 2)
    assert [item.buffer.polarity for item in best] == ["nmos", "pmos"]
    with pytest.raises(search.SearchError, match="no candidate with a design"):
        search.best_designs([{"index": 0, "objective": 1.0, "design": None}], 1)
