import json
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from indecomp.comparator import PORTS, Comparator
from indecomp.layout import RING, RING_MARGIN, TILE_GAP, WIDE_SPACE, WIRE
from indecomp.units import length

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "comparator.json"
NMOS_BUFFER = ROOT / "designs" / "comparator_nmos_buffer.json"
# the committed design of 166495f, with a single inverter on bo
SINGLE = ROOT / "tests" / "cases" / "comparator_before_supply.json"
TEXT_LAYERS = {(8, 25), (8, 2), (10, 25), (10, 2), (30, 25), (30, 2)}


def build(design, out, **extra):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **extra)
    return subprocess.run([sys.executable, "-m", "indecomp.cli", "layout", str(design), "-o", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.fixture(scope="module", params=[DESIGN, NMOS_BUFFER, SINGLE], ids=["pmos_buffer", "nmos_buffer", "single_inverter"])
def builds(request, tmp_path_factory):
    # a machine without KLayout or the kit must fail here, never skip
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("layout")
    paths = []
    for name in ("first.gds", "second.gds"):
        result = build(request.param, folder / name)
        assert result.returncode == 0, result.stderr
        paths.append(folder / name)
    return paths


def test_rebuild_gives_the_same_bytes(builds):
    first, second = builds
    assert first.read_bytes() == second.read_bytes()


def test_every_port_is_labelled_on_metal_in_the_top_cell(builds):
    layout = db.Layout()
    layout.read(str(builds[0]))
    top = layout.top_cell()
    assert top.name == json.loads(DESIGN.read_text())["cell"]
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in TEXT_LAYERS:
            continue
        metal = db.Region(top.shapes(layout.layer(info.layer, 0)))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            labels.setdefault(shape.text.string, []).append(metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0)
    assert set(PORTS) <= set(labels)
    for port in PORTS:
        assert all(labels[port]), f"a label of {port} lies off its metal"


def test_layout_loads_the_kit_beside_another_klayout_run(tmp_path):
    # a folder in the way of a name that the kit's PCell library writes in the shared temporary folder
    shared = tmp_path / "shared"
    (shared / "ptap1_code_pre.py").mkdir(parents=True)
    result = build(DESIGN, tmp_path / "comparator.gds", TMPDIR=str(shared))
    assert result.returncode == 0, result.stderr
    assert list(shared.iterdir()) == [shared / "ptap1_code_pre.py"]


def test_pair_fingers_not_a_multiple_of_four_fail_and_leave_the_old_view(tmp_path):
    record = json.loads(DESIGN.read_text())
    pair = record["preamp"]["pair"]
    finger_um = length(pair["w"], "w").to("um") / pair["ng"]
    pair["ng"] = 6
    pair["w"] = f"{finger_um * 6:g} um"
    design = tmp_path / "six_fingers.json"
    design.write_text(json.dumps(record))

    out = tmp_path / "comparator.gds"
    out.write_bytes(b"good view")
    result = build(design, out)
    assert result.returncode != 0
    assert "preamp.pair.ng" in result.stderr and "multiple of 4" in result.stderr
    assert out.read_bytes() == b"good view"
    assert list(tmp_path.glob("*.gds")) == [out]


RECORD = """
import json
import sys

sys.path.insert(0, src)
from indecomp.comparator import Comparator
from indecomp.layout import Generator

generator = Generator(Comparator.load(design))
generator.draw()
generator.write(gds)
zone, _ = generator.group()


def corners(box):
    return [box.left, box.bottom, box.right, box.top]


tiles = [{"name": p.tile.device.name, "role": generator.roles.get(p.tile.device.name, ""), "region": region.name,
          "model": p.tile.device.model, "nets": [p.tile.device.gate, p.tile.device.drain, p.tile.device.source],
          "box": corners(p.bbox), "trans": str(p.trans),
          "pins": [[pin.net, corners(pin.bar)] for pin in p.pins]}
         for region in generator.regions for p in region.placed]
wires = [[net, corners(box)] for box, net in generator.router.wires]
rings = [{"name": region.name, "net": region.net, "outer": corners(region.outer), "inner": corners(region.inner)} for region in generator.regions]
with open(record, "w") as out:
    json.dump({"cell": corners(generator.top.bbox()), "zone": corners(zone), "tiles": tiles, "wires": wires, "rings": rings}, out)
"""


def placement(design, folder):
    """The generator's own record of what it placed, for the tests of its floorplan."""
    script, record, gds = folder / "record.py", folder / "record.json", folder / "record.gds"
    script.write_text(RECORD)
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")))
    result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"src={ROOT / 'src'}", "-rd", f"design={design}",
                             "-rd", f"record={record}", "-rd", f"gds={gds}"], env=env, capture_output=True, text=True)
    assert result.returncode == 0 and record.exists(), result.stdout + result.stderr
    return dict(json.loads(record.read_text()), design=str(design), gds=str(gds))


def nmos_clamp(folder):
    record = json.loads(SINGLE.read_text())
    record["clamp"]["model"] = "sg13_lv_nmos"
    design = folder / "nmos_clamp.json"
    design.write_text(json.dumps(record))
    return design


def with_predriver(design, folder):
    """The design with the predriver of the committed design added."""
    record = json.loads(design.read_text())
    record["predriver"] = json.loads(DESIGN.read_text())["predriver"]
    path = folder / f"{design.stem}_predriver.json"
    path.write_text(json.dumps(record))
    return path


# (clamp polarity, buffer polarity, predriver)
FLOORPLANS = [("pmos", "pmos", False), ("nmos", "pmos", False), ("pmos", "nmos", False), ("pmos", "pmos", True), ("pmos", "nmos", True)]


@pytest.fixture(scope="module", params=FLOORPLANS, ids=["single_inverter", "nmos_clamp", "nmos_buffer", "committed", "nmos_buffer_predriver"])
def placed(request, tmp_path_factory):
    assert shutil.which("klayout"), "klayout is not on PATH"
    folder = tmp_path_factory.mktemp("placement")
    clamp, buffer, predriver = request.param
    if predriver:
        design = with_predriver(NMOS_BUFFER, folder) if buffer == "nmos" else DESIGN
    else:
        design = NMOS_BUFFER if buffer == "nmos" else nmos_clamp(folder) if clamp == "nmos" else SINGLE
    assert (Comparator.load(design).predriver is not None) == predriver
    record = placement(design, folder)
    record["clamp"], record["buffer"], record["predriver"] = clamp, buffer, predriver
    return record


def tiles(record, name):
    return [tile for tile in record["tiles"] if tile["name"] == name]


def mirrored(box, axis):
    left, bottom, right, top = box
    return [2 * axis - right, bottom, 2 * axis - left, top]


def test_clamp_lies_in_the_region_of_its_polarity(placed):
    (clamp,) = tiles(placed, "MC")
    assert clamp["region"] == placed["clamp"]


def test_decision_devices_are_mirrored_about_the_axis(placed):
    axis = (placed["cell"][0] + placed["cell"][2]) / 2
    swap = {"vop": "vom", "vom": "vop", "vss": "vss"}
    for west, east in (("M5", "M8"), ("M6", "M7")):
        (left,), (right,) = tiles(placed, west), tiles(placed, east)
        assert left["box"][2] <= axis <= right["box"][0]
        assert mirrored(left["box"], axis) == right["box"]
        assert db.Trans(db.Trans.M90) * db.Trans.from_s(left["trans"]) == db.Trans.from_s(right["trans"])
        assert sorted([swap[net], mirrored(bar, axis)] for net, bar in left["pins"]) == sorted(right["pins"])


def group_devices(record):
    """The devices with a terminal on vop or vom: the decision devices, the copies and the buffer pair."""
    pair = ("MP1", "MP2") if record["buffer"] == "pmos" else ("MN1", "MN2")
    return ("M5", "M6", "M7", "M8", "M3C", "M4C", *pair)


def test_decision_terminals_lie_in_the_group(placed):
    # an NMOS buffer pair widens the group to take it in beside the decision devices
    left, bottom, right, _ = placed["zone"]
    beside = [tile["box"] for name in ("MN1", "MN2") for tile in tiles(placed, name)] if placed["buffer"] == "nmos" else []
    left, right = min([left] + [box[0] for box in beside]), max([right] + [box[2] for box in beside])
    top = max(tile["box"][3] for tile in placed["tiles"] if tile["role"] == "copies")
    bars = [bar for name in group_devices(placed) for tile in tiles(placed, name) for net, bar in tile["pins"] if net in ("vop", "vom")]
    assert len(bars) == 10
    for bar in bars:
        assert left <= bar[0] and bar[2] <= right and bottom <= bar[1] and bar[3] <= top, bar


def test_nmos_buffer_pair_sits_beside_the_decision_devices(placed):
    pair = ("MN1", "MN2") if placed["buffer"] == "nmos" else ("MP1", "MP2")
    load = ("MP1", "MP2") if placed["buffer"] == "nmos" else ("MN1", "MN2")
    region = "nmos" if placed["buffer"] == "nmos" else "pmos"
    decision = [tile for name in ("M5", "M8") for tile in tiles(placed, name)]
    for name in pair:
        (tile,) = tiles(placed, name)
        assert tile["region"] == region
    for name in load:
        (tile,) = tiles(placed, name)
        assert tile["region"] == ("pmos" if region == "nmos" else "nmos")
    if placed["buffer"] == "nmos":
        # in the decision row, next to M5 and M8, and as far from the axis on either side
        axis = (placed["cell"][0] + placed["cell"][2]) / 2
        west, east = sorted((tile for name in pair for tile in tiles(placed, name)), key=lambda tile: tile["box"][0])
        assert mirrored(west["box"], axis) == east["box"]
        assert all(tile["box"][1] <= decision[0]["box"][3] and decision[0]["box"][1] <= tile["box"][3] for tile in (west, east))
        gap = min(abs(west["box"][2] - decision[0]["box"][0]), abs(decision[1]["box"][2] - east["box"][0]))
        assert gap <= 1000


def test_preamp_tail_stays_in_the_pair_ring(placed):
    regions = {tile["region"] for tile in placed["tiles"] if any(net == "tail" for net, _ in tile["pins"])}
    assert regions == {"pair"}


def test_other_nets_keep_their_metal2_off_the_group(placed):
    zone = db.Box(*placed["zone"])
    crossing = [net for net, box in placed["wires"] if net not in ("vop", "vom", "vdd", "vss") and db.Box(*box).overlaps(zone)]
    assert not crossing
    assert {net for net, box in placed["wires"] if db.Box(*box).overlaps(zone)} >= {"vop", "vom"}


def test_rings_of_a_supply_are_joined_by_a_wide_bar(placed):
    for net in ("vdd", "vss"):
        rings = [ring for ring in placed["rings"] if ring["net"] == net]
        bars = [box for owner, box in placed["wires"] if owner == net and box[2] - box[0] > WIRE]
        if len(rings) < 2:
            assert not bars
            continue
        (bar,) = bars
        assert bar[1] <= min(ring["outer"][1] for ring in rings) + RING and bar[3] >= max(ring["outer"][3] for ring in rings) - RING
        side = [ring["outer"][0] for ring in rings] if net == "vdd" else [ring["outer"][2] for ring in rings]
        assert all(bar[0] <= x <= bar[2] for x in side)
        for owner, box in placed["wires"]:
            if owner != net:
                apart = max(bar[0] - box[2], box[0] - bar[2], bar[1] - box[3], box[1] - bar[3])
                assert apart >= WIDE_SPACE, (owner, box)


def test_each_form_has_its_own_bias(placed):
    names = {tile["name"] for tile in placed["tiles"]}
    regions = {ring["name"] for ring in placed["rings"]}
    if placed["buffer"] == "pmos":
        assert {"MB2", "MB3"} <= names and "bias" in regions
        assert {tile["region"] for tile in placed["tiles"] if tile["name"] in ("MBT", "MB3")} == {"bias"}
    else:
        assert not {"MB2", "MB3"} & names and "bias" not in regions
        assert {tile["region"] for tile in placed["tiles"] if tile["name"] == "MBT"} == {"nmos"}


def netlist(record):
    return {instance.name: instance for instance in Comparator.load(Path(record["design"])).instances()}


def center(tile):
    return (tile["box"][0] + tile["box"][2]) / 2


def test_every_tile_carries_the_nets_of_its_instance(placed):
    instances = netlist(placed)
    assert {tile["name"] for tile in placed["tiles"]} == set(instances) | {"dummy"}
    for tile in placed["tiles"]:
        nets = ["vss"] * 3 if tile["name"] == "dummy" else [getattr(instances[tile["name"]], end) for end in ("gate", "drain", "source")]
        assert tile["nets"] == nets, tile["name"]
        assert {net for net, _ in tile["pins"]} == set(nets), tile["name"]


def test_every_tile_is_drawn_in_the_gds(placed):
    layout = db.Layout()
    layout.read(placed["gds"])
    drawn = Counter((layout.cell(instance.cell_index).name.split("$")[0], str(instance.trans)) for instance in layout.top_cell().each_inst())
    assert drawn == Counter((tile["model"].removeprefix("sg13_lv_"), tile["trans"]) for tile in placed["tiles"])


def test_output_stage_stands_at_the_edge_on_the_side_of_bo(placed):
    # the west end without a predriver, and the east end with one, where the pair device on vom drives bo
    east = placed["predriver"]
    axis = (placed["cell"][0] + placed["cell"][2]) / 2
    instances = netlist(placed)
    assert {"MDN", "MDP"} & {tile["name"] for tile in placed["tiles"]} == ({"MDN", "MDP"} if east else set())
    inner = {ring["name"]: ring["inner"] for ring in placed["rings"]}
    for region, inverter, name in (("nmos", "MIN", "MDN"), ("pmos", "MIP", "MDP")):
        (stage,) = tiles(placed, inverter)
        assert stage["region"] == region
        assert (inner[region][2] - stage["box"][2] if east else stage["box"][0] - inner[region][0]) == RING_MARGIN
        (driving,) = [tile for tile in placed["tiles"] if tile["region"] == region and tile["role"] == "buffer"
                      and instances[tile["name"]].drain == "bo"]
        assert (center(driving) > axis) == east
        if not east:
            continue

        # the predriver in the inverter's row, just inside it, and the device on bo further in
        (driver,) = tiles(placed, name)
        assert driver["region"] == region
        assert driver["box"][1] < stage["box"][3] and stage["box"][1] < driver["box"][3]
        assert stage["box"][0] - driver["box"][2] == TILE_GAP
        assert center(driving) < driver["box"][2]


def test_bo_bi_and_out_keep_to_the_side_of_the_output_stage(placed):
    axis = (placed["cell"][0] + placed["cell"][2]) / 2
    wires = [(net, box) for net, box in placed["wires"] if net in ("bo", "bi", "out")]
    assert {net for net, _ in wires} == ({"bo", "bi", "out"} if placed["predriver"] else {"bo", "out"})
    for net, box in wires:
        assert (box[0] > axis) == placed["predriver"] and (box[2] > axis) == placed["predriver"], (net, box)
