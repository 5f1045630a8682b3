from pathlib import Path

import pytest

from indecomp import cli, spice
from spice_cases import CASES, bench, corner, schematic, workdir
from indecomp.crossings import CrossingError, figures, limits

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
BOUNDS = limits(LIMITS)

DELAY = """delay fs_85c od=0.02 vref=0.85: tpd_rise_ns={rise}, tpd_fall_ns={fall}
row delay_rise, missed: 5.745836 ns (at most 3) at fs_85c od=0.02 vref=0.85
Not a sign-off. Extracted netlists; runs in build/crossings/fs_85c-delay-0.85/spec
"""
SUPPLY = """supply sf_0c od=0.02 vref=0.85: idd_out_high_ua={high}, idd_out_low_ua={low}
Not a sign-off. Extracted netlists; runs in build/crossings/sf_0c-supply-0.85/spec
"""


def write(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def statuses(path):
    return {figure.name: figure.status for figure in figures(path, BOUNDS)}


def test_limits_come_from_the_rows_at_the_ends_of_the_input_range():
    assert BOUNDS == {"tpd_rise_ns": 3, "tpd_fall_ns": 3, "idd_out_high_ua": 150, "idd_out_low_ua": 150}


# a case at and just past each limit

def test_delay_just_past_its_limit_is_missed(tmp_path):
    path = write(tmp_path, DELAY.format(rise="3", fall="3.0001"))
    assert statuses(path) == {"tpd_rise_ns": "met", "tpd_fall_ns": "missed"}


def test_supply_just_past_its_limit_is_missed(tmp_path):
    path = write(tmp_path, SUPPLY.format(high="150.01", low="150"))
    assert statuses(path) == {"idd_out_high_ua": "missed", "idd_out_low_ua": "met"}


def test_corner_and_vref_are_read_from_the_summary(tmp_path):
    rows = figures(write(tmp_path, SUPPLY.format(high="139.19", low="130.12")), BOUNDS)
    assert [(row.corner, row.vref, row.value) for row in rows] == [("sf_0c", "0.85", 139.19), ("sf_0c", "0.85", 130.12)]


# missing and garbled input

def test_a_figure_without_value_is_missing(tmp_path):
    assert statuses(write(tmp_path, DELAY.format(rise="none", fall="2.5")))["tpd_rise_ns"] == "missing"


def test_a_figure_left_out_is_missing(tmp_path):
    path = write(tmp_path, "supply sf_0c vref=0.85: idd_out_high_ua=120\n")
    assert statuses(path) == {"idd_out_high_ua": "met", "idd_out_low_ua": "missing"}


@pytest.mark.parametrize("value", ["5.7x", "nan", "inf", ""])
def test_a_garbled_figure_is_refused(tmp_path, value):
    with pytest.raises(CrossingError, match="not a number"):
        figures(write(tmp_path, DELAY.format(rise=value, fall="2.5")), BOUNDS)


def test_a_run_without_summary_is_refused(tmp_path):
    with pytest.raises(CrossingError, match="0 bench summaries"):
        figures(write(tmp_path, "SIGNOFF ERROR: signoff/crossings.toml: no such corner\n"), BOUNDS)


def test_a_missing_run_is_refused(tmp_path):
    with pytest.raises(CrossingError, match="cannot read"):
        figures(tmp_path / "absent.log", BOUNDS)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_the_lowest_of_two_binding_rows_is_kept(tmp_path, order):
    header, *rows = (CASES / "crossings_two_rise_rows.limits.toml").read_text().split("[[spec]]")
    rise = rows[:2] if order == "as written" else rows[1::-1]
    path = write(tmp_path, "[[spec]]".join([header, *rise, *rows[2:]]), "limits.toml")
    assert limits(path)["tpd_rise_ns"] == 2.5


def test_limits_without_a_row_at_vref_are_refused(tmp_path):
    path = write(tmp_path, '[[spec]]\nname = "supply"\nfigure = "supply.idd_out_high_ua"\nmax = 150\n', "limits.toml")
    with pytest.raises(CrossingError, match="tpd_rise_ns"):
        limits(path)


# command line

def test_table_is_written_and_a_miss_fails(tmp_path):
    met = write(tmp_path, SUPPLY.format(high="139.19", low="130.12"), "met.log")
    missed = write(tmp_path, DELAY.format(rise="5.7458", fall="2.5"), "missed.log")
    out = tmp_path / "table.md"
    assert cli.main(["crossings", str(met), "--limits", str(LIMITS), "-o", str(out)]) == 0
    assert cli.main(["crossings", str(met), str(missed), "--limits", str(LIMITS), "-o", str(out)]) == 1
    assert "| fs_85c | 0.85 | tpd_rise_ns | 5.7458 | at most 3 | missed |" in out.read_text()


def test_the_table_holds_every_row_in_order(tmp_path):
    met = write(tmp_path, SUPPLY.format(high="139.19", low="130.12"), "met.log")
    missed = write(tmp_path, DELAY.format(rise="5.7458", fall="2.5"), "missed.log")
    out = tmp_path / "table.md"
    cli.main(["crossings", str(met), str(missed), "--limits", str(LIMITS), "-o", str(out)])
    assert out.read_text().splitlines()[2:] == [
        "| sf_0c | 0.85 | idd_out_high_ua | 139.19 | at most 150 | met |",
        "| sf_0c | 0.85 | idd_out_low_ua | 130.12 | at most 150 | met |",
        "| fs_85c | 0.85 | tpd_rise_ns | 5.7458 | at most 3 | missed |",
        "| fs_85c | 0.85 | tpd_fall_ns | 2.5 | at most 3 | met |",
    ]


def test_a_run_without_a_figure_fails_the_command(tmp_path):
    lacking = write(tmp_path, "delay fs_85c od=0.02 vref=0.85: tpd_fall_ns=2.5\n", "lacking.log")
    out = tmp_path / "table.md"
    assert cli.main(["crossings", str(lacking), "--limits", str(LIMITS), "-o", str(out)]) == 1
    assert "| fs_85c | 0.85 | tpd_rise_ns | none | at most 3 | missing |" in out.read_text()


def test_a_garbled_run_writes_no_table(tmp_path):
    garbled = write(tmp_path, DELAY.format(rise="5.7x", fall="2.5"))
    out = tmp_path / "table.md"
    assert cli.main(["crossings", str(garbled), "--limits", str(LIMITS), "-o", str(out)]) == 1
    assert not out.exists()


# headroom deck

HEADROOM = ["m1_vds_mv", "m1_vdsat_mv", "m1_headroom_mv", "m2_vds_mv", "m2_vdsat_mv", "m2_headroom_mv", "tail_mv"]
TAILS = {"mb1": "vds", "mbt": "vsd"}
HOT = spice.corners(CROSSINGS)["fs_85c"].changed(vref=0.85)

# the headroom circuit with a control block that reads the tail devices apart from the deck
PROBE = """.control
op
let tail_volts = v(xdut.tail)
let bt_volts = v(xdut.bt)
let mb1_vds_volts = @n.xdut.xmb1.nsg13_lv_nmos[vds]
let mb1_vdss_volts = @n.xdut.xmb1.nsg13_lv_nmos[vdss]
let mbt_vds_volts = @n.xdut.xmbt.nsg13_lv_pmos[vds]
let mbt_vdss_volts = @n.xdut.xmbt.nsg13_lv_pmos[vdss]
print tail_volts bt_volts mb1_vds_volts mb1_vdss_volts mbt_vds_volts mbt_vdss_volts
.endc
.end
"""


def test_headroom_deck_reads_the_input_pair(workdir):
    crossing = spice.corners(CROSSINGS)["fs_85c"].changed(vref=0.85)
    run = bench("headroom", schematic(workdir / "comparator.spice"), workdir / "run", crossing)
    found = {name: run.figure(name) for name in HEADROOM}
    for device in ("m1", "m2"):
        assert found[f"{device}_vdsat_mv"] > 0
        assert found[f"{device}_headroom_mv"] == pytest.approx(found[f"{device}_vds_mv"] - found[f"{device}_vdsat_mv"])


@pytest.mark.parametrize("device", sorted(TAILS))
def test_headroom_deck_reads_the_tail_devices(workdir, device):
    run = bench("headroom", schematic(workdir / "comparator.spice"), workdir / "run", HOT)
    across, vdsat = run.figure(f"{device}_{TAILS[device]}_mv"), run.figure(f"{device}_vdsat_mv")
    assert vdsat > 0
    assert run.figure(f"{device}_headroom_mv") == pytest.approx(across - vdsat)


def operating_point(cell, folder):
    circuit = (ROOT / "benches" / "headroom.sp").read_text().split(".control")[0]
    return spice.run(circuit + PROBE, folder, HOT, [cell])


def test_preamp_tail_drain_is_the_tail_node(workdir):
    cell = schematic(workdir / "comparator.spice")
    run, probe = bench("headroom", cell, workdir / "run", HOT), operating_point(cell, workdir / "probe")
    assert run.figure("mb1_vds_mv") == pytest.approx(run.figure("tail_mv"))
    assert run.figure("mb1_vds_mv") == pytest.approx(probe.figure("mb1_vds_volts") * 1e3)
    assert run.figure("mb1_vdsat_mv") == pytest.approx(probe.figure("mb1_vdss_volts") * 1e3)


def test_buffer_tail_agrees_with_a_separate_operating_point(workdir):
    cell = schematic(workdir / "comparator.spice")
    run, probe = bench("headroom", cell, workdir / "run", HOT), operating_point(cell, workdir / "probe")
    assert run.figure("mbt_vsd_mv") == pytest.approx((HOT.vdd - probe.figure("bt_volts")) * 1e3)

    # psp gives vds and vdss of a pmos with the sign of an nmos, so source above drain reads positive
    assert probe.figure("mbt_vds_volts") * 1e3 == pytest.approx(run.figure("mbt_vsd_mv"))
    assert probe.figure("mbt_vdss_volts") > 0
    assert run.figure("mbt_vdsat_mv") == pytest.approx(probe.figure("mbt_vdss_volts") * 1e3)


def test_headroom_deck_fails_on_a_cell_without_the_input_pair(workdir):
    with pytest.raises(spice.SpiceError):
        bench("headroom", CASES / "comparator_window.spice", workdir, corner(edge_a=3e-3, edge_b=1.0, edge_c=1.0,
                                                                            level=1.2, idle=20e-6, extra=30e-6))


@pytest.mark.parametrize("device, source", [("XMB1", "itail tail vss 20u"), ("XMBT", "ibt vdd bt 20u")])
def test_headroom_deck_fails_on_a_cell_with_a_source_for_a_tail(workdir, device, source):
    cell = schematic(workdir / "comparator.spice")
    lines = cell.read_text().split("\n")
    kept = [source if line.split()[:1] == [device] else line for line in lines]
    assert kept != lines
    cell.write_text("\n".join(kept))
    with pytest.raises(spice.SpiceError, match=f"no such device .*{device.lower()}"):
        bench("headroom", cell, workdir / "run", HOT)


def test_crossings_share_the_supply_and_parameters_of_the_specification():
    specified = {(corner.vdd, corner.params) for corner in spice.corners(LIMITS).values()}
    crossings = spice.corners(CROSSINGS)
    assert sorted(crossings) == ["fs_0c", "fs_85c", "sf_0c", "sf_85c"]
    assert {(corner.vdd, corner.params) for corner in crossings.values()} == specified
