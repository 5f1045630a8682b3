import importlib.util
import re

import pytest

from indecomp import spice
from indecomp.comparator import Comparator
from spice_cases import BENCHES, DESIGN, DUT, ROOT, bench, corner, netlist, workdir  # noqa: F401

NMOS_DESIGN = ROOT / "designs" / "comparator_nmos_buffer.json"
DECKS = {"pmos": "headroom_vrefs.sp", "nmos": "headroom_vrefs_nmos_buffer.sp"}
VREFS = (("050", 0.5), ("065", 0.65), ("085", 0.85))


def generator():
    spec = importlib.util.spec_from_file_location("headroom_vrefs", BENCHES / "headroom_vrefs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the committed decks and their generator

@pytest.mark.parametrize("form", DECKS)
def test_the_decks_are_those_of_their_generator(form):
    assert (BENCHES / DECKS[form]).read_bytes() == generator().deck(form).encode()


@pytest.mark.parametrize("form", DECKS)
def test_each_vref_moves_both_inputs(form):
    steps = (BENCHES / DECKS[form]).read_text().split("\nop\n")[:-1]
    assert len(steps) == len(VREFS)
    for step, (_, vref) in zip(steps, VREFS):
        found = dict(re.findall(r"(?m)^alter (vv[pm]) dc = (\S+)$", step))
        assert found == {"vvm": f"{vref:g}", "vvp": f"{vref:g}"}


# second simulation of the copies' margin: their own vds and vdss from the operating point

COPIES_DECK = "copies at balance\n" + DUT + """.control
op
* psp gives vds and vdss of a pmos as positive magnitudes
let m3c_margin_mv = (abs(@n.xdut.xm3c.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3c.nsg13_lv_pmos[vdss]))*1e3
let m4c_margin_mv = (abs(@n.xdut.xm4c.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4c.nsg13_lv_pmos[vdss]))*1e3
print m3c_margin_mv m4c_margin_mv
.endc
.end
"""


@pytest.mark.parametrize("name", ["ss_0c", "ff_85c"])
def test_the_copies_margin_is_vds_less_vdss(workdir, name):
    cell = netlist(Comparator.load(DESIGN), workdir / "comparator.spice")
    three = spice.run(BENCHES / DECKS["pmos"], workdir / "three", corner(name), [cell])
    for suffix, vref in VREFS:
        alone = spice.run(COPIES_DECK, workdir / f"op_{suffix}", corner(name, vref=vref), [cell])
        for device in ("m3c", "m4c"):
            assert three.figure(f"{device}_headroom_mv_{suffix}") == pytest.approx(alone.figure(f"{device}_margin_mv"),
                                                                                    abs=0.01), (device, suffix)


# the decks of three vrefs against the headroom benches of one vref

@pytest.mark.parametrize("form, path, single", [("pmos", DESIGN, "headroom"), ("nmos", NMOS_DESIGN, "headroom_nmos_buffer")],
                         ids=["pmos", "nmos"])
def test_three_vrefs_agree_with_one(workdir, form, path, single):
    cell = netlist(Comparator.load(path), workdir / "comparator.spice")
    three = spice.run(BENCHES / DECKS[form], workdir / "three", corner("ss_0c"), [cell])
    for suffix, vref in VREFS:
        one = bench(single, cell, workdir / f"one_{suffix}", corner("ss_0c", vref=vref))
        for device in ("m1", "m2", "mb1", "mbt"):
            assert three.figure(f"{device}_headroom_mv_{suffix}") == pytest.approx(one.figure(f"{device}_headroom_mv"),
                                                                                    abs=0.01), (device, suffix)
