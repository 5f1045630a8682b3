import re
import shutil

import numpy
import pytest

from indecomp import gmid, spice
from spice_cases import CASES, LIMITS

LENGTHS = (0.13, 0.3, 1.0)
CORNERS = ("tt_0c", "ff_85c")

# a grid point, and a point halfway between grid points in vgs, vds and vsb
ON_GRID = (0.13, 0.5, 0.6, 0.2)
BETWEEN = (1.0, 0.4625, 0.5375, 0.1)

# halfway between grid points the tables are within 1.5 % in id and gm and 2.5 % in cgg wherever vds is
# 0.1 V or more, and within 2.2 % in gds at this point, so 5 % passes them and still catches a factor of 2
BETWEEN_TOLERANCE = 0.05

# devices of narrow fingers as total width, fingers and bias point
NARROW = 0.44
STRONG = (0.3, 0.9, 0.6, 0.0)
WEAK = (0.3, 0.15, 0.6, 0.2)
FINGERED = {
    "swept": (0.3, 1, ON_GRID),
    "strong": (NARROW, 1, STRONG),
    "weak": (NARROW, 1, WEAK),
    "pair": (0.6, 2, STRONG),
}

# gm/ID times kT/q at a 0.44 um finger is 0.08 to 0.09 at STRONG and 0.74 to 0.80 at WEAK
REGIMES = {"strong": (0.0, 0.15), "weak": (0.7, 1.0)}

# interpolated in 1/finger between 0.3 and 0.6 um, a 0.44 um finger comes within 2.3 % of the op in every
# quantity at both corners and within 3.3 % at ss_85c, while the 1 um table is 10 to 20 % off in id in weak
# inversion. So 4 % passes the interpolation and catches a factor of 2
FINGER_TOLERANCE = 0.04


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    paths = gmid.build(LIMITS, folder, lengths=LENGTHS, corners=CORNERS, workers=2)
    return folder, paths


def within(reference, tolerance):
    # approx also passes anything within 1e-12 unless told otherwise, which is every capacitance here
    return pytest.approx(reference, rel=tolerance, abs=0)


def device(name, model, l_um, vgs, vds, vsb, gate_ac=0, drain_ac=0, width=1.0, fingers=1):
    sign = 1 if model.endswith("nmos") else -1
    return [f"x{name} d{name} g{name} 0 b{name} {model} w={width:g}u l={l_um}u ng={fingers}",
            f"vg{name} g{name} 0 dc {sign * vgs} ac {gate_ac}",
            f"vd{name} d{name} 0 dc {sign * vds} ac {drain_ac}",
            f"vb{name} b{name} 0 {-sign * vsb}"]


def direct(model, corner, folder):
    """Op values of the same device at both points, and cgg and cdd from an ac analysis at the grid point."""
    lines = ["direct operating points", *device("grid", model, *ON_GRID), *device("between", model, *BETWEEN),
             *device("gate", model, *ON_GRID, gate_ac=1), *device("drain", model, *ON_GRID, drain_ac=1),
             ".control", "op", *printed(("grid", "between"), model)]
    lines += ["ac lin 1 1e3 1e3",
              "let ac_cgg = -imag(i(vggate)) / (2 * pi * 1e3)", "print ac_cgg",
              "let ac_cdd = -imag(i(vddrain)) / (2 * pi * 1e3)", "print ac_cdd",
              ".endc"]
    return spice.run("\n".join(lines), folder, spice.corners(LIMITS)[corner])


def printed(names, model):
    lines = []
    for name in names:
        for quantity, parts in gmid.PARTS.items():
            total = " + ".join(f"@n.x{name}.n{model}[{part}]" for part in parts)
            lines += [f"let {name}_{quantity} = {total}", f"print {name}_{quantity}"]
    return lines


@pytest.fixture(scope="module")
def fingered(tmp_path_factory):
    """Op values of the fingered devices for every model and corner, per um of each device's total width."""
    folder = tmp_path_factory.mktemp("fingered")
    values = {}
    for model in gmid.MODELS:
        for corner in CORNERS:
            lines = ["fingered operating points"]
            for name, (width, fingers, point) in FINGERED.items():
                lines += device(name, model, *point, width=width, fingers=fingers)
            lines += [".control", "op", *printed(FINGERED, model), ".endc"]
            run = spice.run("\n".join(lines), folder / f"{model}_{corner}", spice.corners(LIMITS)[corner])
            values[model, corner] = {(name, quantity): run.figure(f"{name}_{quantity}") / FINGERED[name][0]
                                     for name in FINGERED for quantity in gmid.QUANTITIES}
    return values


# sweep against direct simulation

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("model", gmid.MODELS)
def test_table_matches_an_operating_point(tables, tmp_path, model, corner):
    folder, _ = tables
    table = gmid.load(model, corner, folder)
    run = direct(model, corner, tmp_path / "direct")
    for quantity in ("id", "gm", "gds", "cgg"):
        assert table.value(quantity, *ON_GRID) == within(run.figure(f"grid_{quantity}"), 0.005)
        assert table.value(quantity, *BETWEEN) == within(run.figure(f"between_{quantity}"), BETWEEN_TOLERANCE)


@pytest.mark.parametrize("model", gmid.MODELS)
def test_capacitances_match_an_ac_analysis(tables, tmp_path, model):
    # the ac drain capacitance also carries gm * rg * cgd through the kit's gate resistance, under 1 % here
    folder, _ = tables
    table = gmid.load(model, "ff_85c", folder)
    run = direct(model, "ff_85c", tmp_path / "direct")
    assert table.value("cgg", *ON_GRID) == within(run.figure("ac_cgg"), 0.005)
    assert table.value("cdd", *ON_GRID) == within(run.figure("ac_cdd"), 0.02)


def test_the_sweep_misses_no_op_vector():
    text = gmid.deck("sg13_lv_pmos", LENGTHS)
    devices = len(LENGTHS) * len(gmid.WIDTHS) * len(gmid.BODY)
    assert text.count(" sg13_lv_pmos w=") == text.count(" ng=1\n") == devices
    for width in gmid.WIDTHS:
        assert text.count(f" sg13_lv_pmos w={width:g}u ") == len(LENGTHS) * len(gmid.BODY)
    for part in gmid.OP_NAMES:
        assert text.count(f"[{part}]") == devices
    assert "xm2_5_4 d g 0 b4 sg13_lv_pmos w=5u l=1u ng=1" in text
    assert "vd 0 d 0" in text and "vb3 b3 0 0.6" in text and "vb4 b4 0 0.8" in text
    nmos = gmid.deck("sg13_lv_nmos", LENGTHS)
    assert "vd d 0 0" in nmos and "vb4 b4 0 -0.8" in nmos


def test_the_sweep_saves_each_device_on_its_own_line():
    saves = [line for line in gmid.deck("sg13_lv_nmos", LENGTHS).split("\n") if line.startswith("save ")]
    assert saves[0] == "save v(d) v(g)"
    names = [set(re.findall(r"@n\.(xm\d+_\d+_\d+)\.", line)) for line in saves[1:]]
    assert all(len(found) == 1 for found in names)
    assert all(line.count("@") == len(gmid.OP_NAMES) for line in saves[1:])
    assert [found.pop() for found in names] == [f"xm{length}_{width}_{body}" for body in range(len(gmid.BODY))
                                                for length in range(len(LENGTHS)) for width in range(len(gmid.WIDTHS))]


# finger width

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("model", gmid.MODELS)
def test_a_swept_finger_matches_an_operating_point(tables, fingered, model, corner):
    folder, _ = tables
    table = gmid.load(model, corner, folder)
    found = fingered[model, corner]
    for quantity in ("id", "gm", "cgg"):
        assert table.value(quantity, *ON_GRID, finger=0.3) == within(found["swept", quantity], 0.005)


@pytest.mark.parametrize("bias", ["strong", "weak"])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("model", gmid.MODELS)
def test_a_finger_between_swept_widths(tables, fingered, model, corner, bias):
    folder, _ = tables
    table = gmid.load(model, corner, folder)
    point = FINGERED[bias][2]
    found = fingered[model, corner]
    ratio = table.value("gm", *point, finger=NARROW) / table.value("id", *point, finger=NARROW)
    low, high = REGIMES[bias]
    assert low < ratio * gmid.thermal_voltage(table.temp) < high

    for quantity in gmid.QUANTITIES:
        narrow = table.value(quantity, *point, finger=NARROW)
        wide = table.value(quantity, *point)
        assert narrow == within(found[bias, quantity], FINGER_TOLERANCE)
        if abs(wide / found[bias, quantity] - 1) > FINGER_TOLERANCE:
            assert abs(narrow - found[bias, quantity]) < abs(wide - found[bias, quantity])

    # the 1 um table must miss here, or the comparison above proves nothing
    if bias == "weak":
        assert abs(table.value("id", *point) / found[bias, "id"] - 1) > FINGER_TOLERANCE


@pytest.mark.parametrize("finger, weights", [
    (NARROW, [(1, 4 / 11), (2, 7 / 11)]),
    (3.0, [(4, 4 / 9), (5, 5 / 9)]),
    (0.3, [(1, 1.0), (2, 0.0)]),
    (0.15, [(0, 1.0), (1, 0.0)]),
    (5.0, [(4, 0.0), (5, 1.0)]),
])
def test_finger_weights_by_hand(tables, finger, weights):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    assert table.finger_weights(finger) == [(index, pytest.approx(weight, abs=1e-12)) for index, weight in weights]
    mixed = sum(weight * table.value("gm", *ON_GRID, finger=gmid.WIDTHS[index]) for index, weight in weights)
    assert table.value("gm", *ON_GRID, finger=finger) == within(mixed, 1e-12)


@pytest.mark.parametrize("finger, end", [(0.15, 0.15), (0.15 - 5e-7, 0.15), (5.0, 5.0), (5.0 + 5e-7, 5.0)])
def test_a_finger_on_an_end_of_the_sweep(tables, finger, end):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    at = (0, gmid.WIDTHS.index(end), gmid.VOLTAGES.index(0.5), gmid.VOLTAGES.index(0.6), gmid.BODY.index(0.2))
    assert table.value("gm", *ON_GRID, finger=finger) == table.data["gm"][at]


@pytest.mark.parametrize("finger, end, neighbour", [(0.151, 0.15, 0.3), (4.99, 5.0, 2.0)])
def test_a_finger_just_inside_an_end(tables, finger, end, neighbour):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    value = table.value("id", *ON_GRID, finger=finger)
    at_end, at_neighbour = (table.value("id", *ON_GRID, finger=width) for width in (end, neighbour))
    assert min(at_end, at_neighbour) < value < max(at_end, at_neighbour)
    assert abs(value - at_end) < abs(value - at_neighbour)


@pytest.mark.parametrize("finger, name", [(0.15 - 2e-6, "0.149998"), (5.0 + 2e-6, "5.000002"), (0.1, "0.1"),
                                          (10.0, "10.0"), (float("nan"), "nan")])
def test_a_finger_outside_the_sweep(tables, finger, name):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    message = re.escape(f"sg13_lv_nmos at tt_0c: finger width {name} um lies outside the swept 0.15 to 5 um")
    with pytest.raises(gmid.GmidError, match=message):
        table.value("id", *ON_GRID, finger=finger)
    with pytest.raises(gmid.GmidError, match=message):
        table.vgs(1e-6, 0.13, 0.6, finger=finger)


def test_a_numpy_finger_is_named_as_a_number(tables):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    with pytest.raises(gmid.GmidError, match="finger width 5.1 um lies outside"):
        table.value("id", *ON_GRID, finger=numpy.float64(5.1))


def test_an_array_of_fingers(tables):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    with pytest.raises(gmid.GmidError, match=r"\[0.3, 0.6\]") as caught:
        table.value("id", *ON_GRID, finger=[0.3, 0.6])
    assert "lies outside" not in str(caught.value)


SHARED_OVERLAP = pytest.mark.xfail(strict=True, reason="own:gmid_finger_capacitance: PSP gives 2 fingers less gate "
                                                       "overlap than 2 single fingers, so the table reads 4 to 6 % high")
SHARED_DRAIN = pytest.mark.xfail(strict=True, reason="own:gmid_finger_capacitance: the kit gives 2 fingers one shared "
                                                     "drain of less area and perimeter, so the table reads 26 to 32 % high")


@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "gmb", pytest.param("cgg", marks=SHARED_OVERLAP),
                                      pytest.param("cdd", marks=SHARED_DRAIN)])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("model", gmid.MODELS)
def test_two_fingers_are_twice_one(tables, fingered, model, corner, quantity):
    # per um of the 0.6 um device with ng=2 against one 0.3 um finger
    folder, _ = tables
    table = gmid.load(model, corner, folder)
    assert table.value(quantity, *STRONG, finger=0.3) == within(fingered[model, corner]["pair", quantity], 0.005)


# gm/ID limit

def test_thermal_voltage_by_hand():
    assert 1 / gmid.thermal_voltage(0) == pytest.approx(42.5, abs=0.05)
    assert 1 / gmid.thermal_voltage(85) == pytest.approx(32.4, abs=0.05)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("model", gmid.MODELS)
def test_gm_over_id_stays_under_the_thermal_limit(tables, model, corner):
    # id is zero along vds = 0, so only points above 1 fA/um are checked; every other point is above it
    folder, _ = tables
    table = gmid.load(model, corner, folder)
    current, gm = table.data["id"], table.data["gm"]
    conducting = current > 1e-15
    assert conducting[:, :, :, 1:, :].all()
    ratio = gm[conducting] / current[conducting]
    assert ratio.max() < 1 / gmid.thermal_voltage(table.temp)
    assert ratio.max() > 0.5 / gmid.thermal_voltage(table.temp)


# reader

def test_a_table_records_its_origin(tables):
    folder, paths = tables
    assert sorted(path.name for path in paths) == sorted(f"{model}_{corner}.npz" for model in gmid.MODELS
                                                         for corner in CORNERS)
    table = gmid.load("sg13_lv_pmos", "ff_85c", folder)
    assert (table.model, table.corner, table.process, table.temp, table.polarity) == \
        ("sg13_lv_pmos", "ff_85c", "ff", 85.0, "p")
    assert table.lengths == LENGTHS and table.widths == gmid.WIDTHS
    assert table.library.endswith("cornerMOSlv.lib mos_ff")
    with numpy.load(folder / "sg13_lv_pmos_ff_85c.npz") as archive:
        assert int(archive["format"]) == 2 and "widths" in archive.files
        assert not {"width_um", "fingers"} & set(archive.files)
        assert archive["id"].shape == (len(LENGTHS), len(gmid.WIDTHS), 49, 49, len(gmid.BODY))
    assert not list(folder.glob(".*.part")) and not list(folder.glob("work/*/run.raw"))


def test_values_take_arrays(tables):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    gates = numpy.array([[0.3, 0.45], [0.6, 0.9]])
    values = table.value("gm", 1.0, gates, 0.6, 0.2)
    assert values.shape == (2, 2)
    assert values[1, 0] == table.value("gm", 1.0, 0.6, 0.6, 0.2)
    assert (numpy.diff(values.ravel()) > 0).all()


@pytest.mark.parametrize("finger", [1.0, NARROW])
@pytest.mark.parametrize("model", gmid.MODELS)
def test_vgs_inverts_id(tables, model, finger):
    folder, _ = tables
    table = gmid.load(model, "tt_0c", folder)
    gates = numpy.array([0.3137, 0.7213])
    currents = table.value("id", 0.13, gates, 0.6, 0.15, finger)
    assert table.vgs(currents, 0.13, 0.6, 0.15, finger) == pytest.approx(gates, abs=1e-4)
    assert table.vgs(float(currents[0]), 0.13, 0.6, 0.15, finger) == pytest.approx(gates[0], abs=1e-4)


def test_vgs_refuses_a_current_out_of_reach(tables):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    with pytest.raises(gmid.GmidError, match="lies outside"):
        table.vgs(1.0, 0.13, 0.6)
    with pytest.raises(gmid.GmidError, match="must be positive"):
        table.vgs(-1e-6, 0.13, 0.6)
    with pytest.raises(gmid.GmidError, match="vds must be above 0 V"):
        table.vgs(1e-6, 0.13, 0.0)


def test_a_length_that_was_not_swept(tables):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    assert table.value("id", 0.13 + 5e-7, 0.5, 0.6) == table.value("id", 0.13, 0.5, 0.6)
    with pytest.raises(gmid.GmidError, match=r"length 0.5 um was not swept; the table has 0.13, 0.3, 1 um"):
        table.value("id", 0.5, 0.5, 0.6)
    with pytest.raises(gmid.GmidError, match=r"length 0.130002 um was not swept"):
        table.vgs(1e-6, 0.13 + 2e-6, 0.6)


@pytest.mark.parametrize("vgs, vds, vsb, name", [
    (1.25, 0.6, 0.0, "vgs 1.25 V"),
    (-0.01, 0.6, 0.0, "vgs -0.01 V"),
    (0.5, 1.2001, 0.0, "vds 1.2001 V"),
    (0.5, 0.6, gmid.BODY[-1] + 0.1, f"vsb {gmid.BODY[-1] + 0.1:g} V"),
    (0.5, float("nan"), 0.0, "vds nan V"),
    ([0.5, 1.3], 0.6, 0.0, "vgs 1.3 V"),
])
def test_a_voltage_off_the_grid(tables, vgs, vds, vsb, name):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    with pytest.raises(gmid.GmidError, match=f"{name} lies outside the swept"):
        table.value("gm", 0.13, vgs, vds, vsb)


def test_the_edges_of_the_grid_are_on_it(tables):
    folder, _ = tables
    table = gmid.load("sg13_lv_nmos", "tt_0c", folder)
    top = table.data["cgg"][LENGTHS.index(1.0), :, -1, -1, -1]
    assert table.value("cgg", 1.0, 1.2, 1.2, gmid.BODY[-1]) == top[gmid.WIDTHS.index(1.0)]
    assert table.value("cgg", 1.0, 1.2, 1.2, gmid.BODY[-1], finger=5.0) == top[-1]
    assert table.value("id", 0.13, 0.0, 0.0, 0.0, finger=0.15) == 0.0
    assert table.value("id", 1.0, 0.0, 0.0, 0.0) == 0.0


def test_an_unknown_quantity(tables):
    folder, _ = tables
    with pytest.raises(gmid.GmidError, match="'vth' is none of id, gm"):
        gmid.load("sg13_lv_nmos", "tt_0c", folder).value("vth", 0.13, 0.5, 0.6)


def test_a_missing_table(tmp_path):
    with pytest.raises(gmid.GmidError, match="sg13_lv_nmos_tt_0c.npz: no such table"):
        gmid.load("sg13_lv_nmos", "tt_0c", tmp_path)


def test_a_text_file_named_npz(tmp_path):
    shutil.copy(CASES / "gmid_text.npz", tmp_path / "sg13_lv_nmos_tt_0c.npz")
    with pytest.raises(gmid.GmidError, match="sg13_lv_nmos_tt_0c.npz: not a readable table"):
        gmid.load("sg13_lv_nmos", "tt_0c", tmp_path)


def test_a_truncated_table(tables, tmp_path):
    folder, _ = tables
    data = (folder / "sg13_lv_nmos_tt_0c.npz").read_bytes()
    (tmp_path / "sg13_lv_nmos_tt_0c.npz").write_bytes(data[:len(data) // 2])
    with pytest.raises(gmid.GmidError, match="sg13_lv_nmos_tt_0c.npz: not a readable table"):
        gmid.load("sg13_lv_nmos", "tt_0c", tmp_path)


def rewritten(folder, tmp_path, **changes):
    with numpy.load(folder / "sg13_lv_nmos_tt_0c.npz") as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays.update(changes)
    arrays = {name: value for name, value in arrays.items() if value is not None}
    numpy.savez(tmp_path / "sg13_lv_nmos_tt_0c.npz", **arrays)


@pytest.mark.parametrize("changes, message", [
    ({"gm": None}, "the table lacks gm"),
    ({"widths": None}, "the table lacks widths"),
    ({"cdd": numpy.zeros((2, 3))}, r"cdd has shape \(2, 3\), the grids give \(3, 6, 49, 49, 5\)"),
    ({"cdd": numpy.zeros((3, 49, 49, 5))}, r"cdd has shape \(3, 49, 49, 5\), the grids give \(3, 6, 49, 49, 5\)"),
    ({"widths": numpy.array([0.15, 0.3])}, r"id has shape \(3, 6, 49, 49, 5\), the grids give \(3, 2, 49, 49, 5\)"),
    ({"widths": numpy.array(gmid.WIDTHS[::-1])}, "the widths grid is not a rising list"),
    ({"vds": numpy.zeros(49)}, "the vds grid is not a rising list"),
    ({"format": numpy.array(0)}, "table format 0, this reader takes 2"),
    ({"polarity": numpy.array("p")}, "polarity p does not fit sg13_lv_nmos"),
])
def test_a_garbled_table(tables, tmp_path, changes, message):
    folder, _ = tables
    rewritten(folder, tmp_path, **changes)
    with pytest.raises(gmid.GmidError, match=message):
        gmid.load("sg13_lv_nmos", "tt_0c", tmp_path)


def test_a_table_with_a_gap(tables, tmp_path):
    folder, _ = tables
    with numpy.load(folder / "sg13_lv_nmos_tt_0c.npz") as archive:
        current = archive["id"].copy()
    current[0, 2, 10, 10, 0] = numpy.nan
    rewritten(folder, tmp_path, id=current)
    with pytest.raises(gmid.GmidError, match="id is not finite"):
        gmid.load("sg13_lv_nmos", "tt_0c", tmp_path)


def old_layout(folder, tmp_path):
    """The table as format 1 wrote it, one finger of 1 um without the widths axis."""
    with numpy.load(folder / "sg13_lv_nmos_tt_0c.npz") as archive:
        data = {name: archive[name][:, gmid.WIDTHS.index(1.0)] for name in gmid.QUANTITIES}
    rewritten(folder, tmp_path, format=numpy.array(1), widths=None, width_um=numpy.array(1.0),
              fingers=numpy.array(1), **data)


def test_a_table_of_the_old_layout(tables, tmp_path):
    folder, _ = tables
    old_layout(folder, tmp_path)
    with pytest.raises(gmid.GmidError, match="sg13_lv_nmos_tt_0c.npz: "):
        gmid.load("sg13_lv_nmos", "tt_0c", tmp_path)


def test_a_table_of_the_old_layout_names_its_format(tables, tmp_path):
    folder, _ = tables
    old_layout(folder, tmp_path)
    with pytest.raises(gmid.GmidError, match="table format 1, this reader takes 2"):
        gmid.load("sg13_lv_nmos", "tt_0c", tmp_path)


@pytest.mark.parametrize("source, target, message", [
    ("sg13_lv_nmos_tt_0c", ("sg13_lv_nmos", "ff_85c"), "recorded for corner tt_0c, not ff_85c"),
    ("sg13_lv_nmos_ff_85c", ("sg13_lv_nmos", "tt_0c"), "recorded for corner ff_85c, not tt_0c"),
    ("sg13_lv_nmos_tt_0c", ("sg13_lv_pmos", "tt_0c"), "recorded for model sg13_lv_nmos, not sg13_lv_pmos"),
])
def test_a_table_of_another_corner_or_model(tables, tmp_path, source, target, message):
    folder, _ = tables
    shutil.copy(folder / f"{source}.npz", tmp_path / f"{target[0]}_{target[1]}.npz")
    with pytest.raises(gmid.GmidError, match=message):
        gmid.load(*target, tmp_path)


# build

@pytest.mark.parametrize("case, message", [
    ("gmid_nokit.limits.toml", "process 'nokit' is none of"),
    ("gmid_no_corner.limits.toml", r"no \[\[corner\]\]"),
])
def test_corners_come_from_the_limits_file(tmp_path, case, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.build(CASES / case, tmp_path)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("arguments, message", [
    ({"corners": ("tt_27c",)}, "no corner tt_27c"),
    ({"models": ("sg13_hv_nmos",)}, "sg13_hv_nmos is not a device"),
    ({"lengths": (0.13, 0.13)}, "must be positive and distinct"),
    ({"lengths": ()}, "must be positive and distinct"),
    ({"workers": 0}, "workers must be 1 or more"),
])
def test_build_refuses_bad_arguments(tmp_path, arguments, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.build(LIMITS, tmp_path, **arguments)


def test_a_failed_run_leaves_no_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.GmidError, match="1 of 1 tables failed: sg13_lv_nmos at tt_0c: ihp-sg13g2 has no ngspice models"):
        gmid.build(LIMITS, tmp_path / "tables", models=("sg13_lv_nmos",), corners=("tt_0c",))
    assert "gmid: 1 of 1 tables" in capsys.readouterr().err
    assert not list((tmp_path / "tables").glob("*.npz"))


def test_a_failed_write_leaves_no_half_table(tmp_path, monkeypatch):
    def broken(handle, **arrays):
        handle.write(b"PK\x03\x04half")
        raise OSError("disk full")

    monkeypatch.setattr(gmid.numpy, "savez_compressed", broken)
    with pytest.raises(OSError, match="disk full"):
        gmid.save_atomic(tmp_path / "table.npz", {"id": numpy.zeros(3)})
    assert not list(tmp_path.iterdir())
