import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from indecomp.comparator import PORTS, Comparator
from indecomp.devices import DesignError, Mos
from indecomp.netlist import subcircuit
from indecomp.units import UnitError, length

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "comparator.json"
NMOS_DESIGN = ROOT / "designs" / "comparator_nmos_buffer.json"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
CASES = ROOT / "tests" / "cases"
MISSING = object()


@pytest.fixture
def record():
    design = json.loads(DESIGN.read_text())
    design.pop("derived")
    design.pop("sizing")
    return design


@pytest.fixture
def nmos_record():
    design = json.loads(NMOS_DESIGN.read_text())
    design.pop("derived")
    return design


def mos(model, w, l, ng=1):
    return Mos(model, length(w, "w"), length(l, "l"), ng, "device")


def netlist(design, out):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "indecomp.cli", "netlist", str(design), "-o", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# kit limits

@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_finger_width_at_the_kit_minimum(model):
    assert mos(model, "0.15 um", "0.13 um").w_um == pytest.approx(0.15)
    assert mos(model, "0.3 um", "0.13 um", 2).ng == 2
    assert mos(model, "150 nm", "130 nm").l_um == pytest.approx(0.13)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("w, ng", [("0.14 um", 1), ("0.29 um", 2), ("1.19 um", 8)])
def test_finger_width_under_the_kit_minimum(model, w, ng):
    with pytest.raises(DesignError, match=r"device\.w: a finger of .* under the kit minimum of 0\.15 um"):
        mos(model, w, "0.13 um", ng)


def test_length_under_the_kit_minimum():
    with pytest.raises(DesignError, match=r"device\.l: 0\.12 um is under the kit minimum"):
        mos("sg13_lv_nmos", "1 um", "0.12 um")


def test_length_over_the_drawn_maximum():
    assert mos("sg13_lv_nmos", "1 um", "20 um").l_um == pytest.approx(20)
    with pytest.raises(DesignError, match=r"device\.l: 20\.01 um is over"):
        mos("sg13_lv_nmos", "1 um", "20.01 um")


def test_finger_off_grid():
    with pytest.raises(DesignError, match="grid"):
        mos("sg13_lv_nmos", "1.005 um", "0.5 um")


@pytest.mark.parametrize("ng", [0, 1.0, True, "2"])
def test_bad_finger_count(ng):
    with pytest.raises(DesignError, match=r"device\.ng"):
        mos("sg13_lv_nmos", "1 um", "0.5 um", ng)


def test_device_of_another_kit_is_refused(record):
    with pytest.raises(DesignError, match="'nokit_nmos' is not a device of ihp-sg13g2"):
        mos("nokit_nmos", "1 um", "0.5 um")
    record["decision"]["diode"]["model"] = "nokit_nmos"
    with pytest.raises(DesignError, match=r"decision\.diode\.model: 'nokit_nmos'"):
        Comparator.from_record(record)


def test_wrong_polarity_is_refused(record):
    record["preamp"]["pair"]["model"] = "sg13_lv_pmos"
    with pytest.raises(DesignError, match=r"preamp\.pair\.model: this device must be NMOS"):
        Comparator.from_record(record)


# units

@pytest.mark.parametrize("stage, device, key, value", [
    ("preamp", "pair", "w", "40 uA"),
    ("bias", "tail", "l", "1 uV"),
    ("inverter", "p", "w", 4),
    ("buffer", "load", "l", "half a micron"),
])
def test_value_in_the_wrong_unit_names_the_field(record, stage, device, key, value):
    record[stage][device][key] = value
    with pytest.raises(DesignError, match=rf"^{stage}\.{device}\.{key}: "):
        Comparator.from_record(record)


@pytest.mark.parametrize("value", ["10 um", "10", 10e-6])
def test_bias_current_in_the_wrong_unit(record, value):
    record["ibias"] = value
    with pytest.raises(DesignError, match="^ibias: "):
        Comparator.from_record(record)


@pytest.mark.parametrize("value, fails", [("1 uA", False), ("0.99 uA", True), ("100 uA", False), ("101 uA", True)])
def test_bias_current_range(record, value, fails):
    record["ibias"] = value
    if fails:
        with pytest.raises(DesignError, match="^ibias: .* outside 1 to 100 uA"):
            Comparator.from_record(record)
    else:
        assert Comparator.from_record(record).ibias.to("uA") == pytest.approx(float(value.split()[0]))


def test_unit_prefixes():
    assert length("500 nm", "w").to("um") == pytest.approx(0.5)
    assert length("0.5e-6 m", "w").to("nm") == pytest.approx(500)
    with pytest.raises(UnitError, match="can't express a length in uA"):
        length("1 um", "w").to("uA")


def test_copy_length_in_other_prefix(record):
    load = length(record["preamp"]["load"]["l"], "l")
    record["copies"]["l"] = f"{load.to('nm'):.0f} nm"
    assert Comparator.from_record(record).copies.l_um == pytest.approx(load.to("um"))
    record["copies"]["l"] = f"{load.to('um') + 0.01:.2f} um"
    with pytest.raises(DesignError, match=r"^copies\.l: "):
        Comparator.from_record(record)


# design file

def test_design_reads_back_as_written():
    design = Comparator.load(DESIGN)
    written = json.loads(DESIGN.read_text())
    written.pop("sizing")
    assert design.record() == written


@pytest.mark.parametrize("change, field", [
    (lambda record: record.pop("clamp"), "clamp: missing"),
    (lambda record: record["decision"].pop("cross"), r"decision\.cross: missing"),
    (lambda record: record["preamp"].update(spare={}), r"preamp\.spare: unknown device"),
    (lambda record: record["bias"]["diode"].update(m=2), r"bias\.diode: unknown key 'm'"),
    (lambda record: record.update(cell="Comparator"), "cell: 'Comparator'"),
])
def test_malformed_record_names_the_field(record, change, field):
    change(record)
    with pytest.raises(DesignError, match=f"^{field}"):
        Comparator.from_record(record)


def test_derived_ratio_must_agree(tmp_path, record):
    ratio = Comparator.from_record(record).decision.ratio
    record["derived"] = {"r": round(ratio + 0.01, 4)}
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    with pytest.raises(DesignError, match=rf"^derived: .* r = {ratio:.4f}"):
        Comparator.load(path)


def test_ratio_one_copy():
    design = Comparator.load(DESIGN).with_ratio_one()
    assert design.cell == "comparator_r1"
    assert design.decision.ratio == pytest.approx(1.0)


# netlist view

@pytest.mark.parametrize("case, says", [
    (CASES / "garbled_design.json", r"garbled_design\.json: not JSON"),
    (CASES / "missing_design.json", r"missing_design\.json: can't read the design"),
    (CASES / "wrong_unit_design.json", r"preamp\.pair\.w: '40 uA' is a current"),
    (CASES / "cmos_buffer_design.json", r"buffer\.polarity: 'cmos'"),
])
def test_bad_design_writes_no_view(tmp_path, case, says):
    good = tmp_path / "comparator.spice"
    result = netlist(DESIGN.relative_to(ROOT), good)
    assert result.returncode == 0, result.stderr
    before = good.read_bytes()

    result = netlist(case, good)
    assert result.returncode == 1
    assert re.search(says, result.stderr) and "Traceback" not in result.stderr
    assert good.read_bytes() == before
    assert [path.name for path in tmp_path.iterdir()] == ["comparator.spice"]


def test_subcircuit_has_the_ports_and_every_device():
    design = Comparator.load(DESIGN)
    lines = subcircuit(design, "designs/comparator.json").splitlines()
    assert lines[0].startswith("* ")
    assert lines[1].split() == [".subckt", "comparator", "vp", "vm", "out", "ibias", "vdd", "vss"]
    assert tuple(lines[1].split()[2:]) == PORTS
    assert lines[-1] == ".ends comparator"

    cards = lines[2:-1]
    instances = design.instances()
    assert len(cards) == len(instances) == len({instance.name for instance in instances})
    for card, instance in zip(cards, instances):
        words = card.split()
        assert words[:6] == [f"X{instance.name}", instance.drain, instance.gate, instance.source, instance.body, instance.device.model]
        sizes = dict(word.split("=") for word in words[6:])
        assert sorted(sizes) == ["l", "ng", "w"]
        assert float(sizes["w"].removesuffix("u")) == pytest.approx(instance.device.w_um)
        assert float(sizes["l"].removesuffix("u")) == pytest.approx(instance.device.l_um)
        assert int(sizes["ng"]) == instance.device.ng


def test_subcircuit_nets_reach_every_port():
    design = Comparator.load(DESIGN)
    nets = {net for instance in design.instances() for net in (instance.drain, instance.gate, instance.source, instance.body)}
    assert set(PORTS) <= nets


def test_sizing_section_must_be_an_object(tmp_path):
    record = json.loads(DESIGN.read_text())
    record["sizing"] = ["not", "an", "object"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    with pytest.raises(DesignError, match="sizing: expected an object"):
        Comparator.load(path)


def test_a_design_without_its_sizing_section_still_loads(tmp_path):
    record = json.loads(DESIGN.read_text())
    record.pop("sizing")
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    assert Comparator.load(path) == Comparator.load(DESIGN)


# buffer forms

@pytest.mark.parametrize("polarity", ["cmos", 5, ["nmos"], MISSING], ids=["cmos", "number", "list", "missing"])
def test_buffer_polarity_must_name_a_form(record, polarity):
    if polarity is MISSING:
        record["buffer"].pop("polarity")
    else:
        record["buffer"]["polarity"] = polarity
    with pytest.raises(DesignError, match=r"^buffer\.polarity"):
        Comparator.from_record(record)


def test_nmos_form_refuses_a_pmos_tail(nmos_record):
    nmos_record["buffer"]["tail"]["model"] = "sg13_lv_pmos"
    with pytest.raises(DesignError, match=r"^buffer\.tail\.model"):
        Comparator.from_record(nmos_record)


@pytest.mark.parametrize("name", ["sink", "mirror"])
def test_nmos_form_refuses_the_pbias_branch(record, nmos_record, name):
    nmos_record["bias"][name] = record["bias"][name]
    with pytest.raises(DesignError, match=rf"^bias\.{name}: "):
        Comparator.from_record(nmos_record)


def test_pmos_form_needs_the_pbias_mirror(record):
    record["bias"].pop("mirror")
    with pytest.raises(DesignError, match=r"^bias\.mirror: missing"):
        Comparator.from_record(record)


def test_nmos_form_netlist():
    cards = {line.split()[0]: line.split()[1:6] for line in subcircuit(Comparator.load(NMOS_DESIGN)).splitlines()[2:-1]}
    assert not {"XMB2", "XMB3"} & set(cards)
    assert not any("pbias" in nets for nets in cards.values())
    assert cards["XMBT"] == ["bt", "ibias", "vss", "vss", "sg13_lv_nmos"]
    assert cards["XMN1"] == ["bo", "vop", "bt", "vss", "sg13_lv_nmos"]
    assert cards["XMN2"] == ["bd", "vom", "bt", "vss", "sg13_lv_nmos"]
    assert cards["XMP1"] == ["bo", "bd", "vdd", "vdd", "sg13_lv_pmos"]
    assert cards["XMP2"] == ["bd", "bd", "vdd", "vdd", "sg13_lv_pmos"]


def test_nmos_design_reads_back_as_written(tmp_path):
    design = Comparator.load(NMOS_DESIGN)
    assert design.record() == json.loads(NMOS_DESIGN.read_text())
    design.save(tmp_path / "design.json")
    assert Comparator.load(tmp_path / "design.json").record() == design.record()
