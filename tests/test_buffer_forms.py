import pytest

from indecomp import spice
from indecomp.comparator import Comparator
from spice_cases import BENCHES, CASES, ROOT, corner, netlist, workdir  # noqa: F401

FORMS = {"pmos": ROOT / "designs" / "comparator.json", "nmos": ROOT / "designs" / "comparator_nmos_buffer.json"}

# The pair of each form, with its gates on vop and vom. The PMOS form's MN1 and MN2 are its mirror load with
# both gates on bd, so exchanging their gates would leave the netlist as it was.
PAIRS = {"pmos": ("XMP1", "XMP2"), "nmos": ("XMN1", "XMN2")}

# fast and hot leaves bo furthest from its rails in either form
LEVELS = corner("ff_85c", vref=0.65)
TAIL = corner("ss_0c", vref=0.5)


def cell(form, place):
    return netlist(Comparator.load(FORMS[form]), place / f"{form}.spice")


def swapped(path, first, second):
    """The netlist with the gates of two devices exchanged."""
    lines = path.read_text().split("\n")
    cards = {line.split()[0]: index for index, line in enumerate(lines) if line.split()[:1] in ([first], [second])}
    assert sorted(cards) == sorted([first, second])
    words = {name: lines[index].split() for name, index in cards.items()}
    words[first][2], words[second][2] = words[second][2], words[first][2]
    for name, index in cards.items():
        lines[index] = " ".join(words[name])
    path.write_text("\n".join(lines))
    return path


def out_levels(cell, folder):
    run = spice.run(CASES / "buffer_sense.sp", folder, LEVELS, [cell])
    return run.figure("out_above_mv") / 1e3, run.figure("out_below_mv") / 1e3


def check_sense(above, below):
    assert above > 0.9 * LEVELS.vdd and below < 0.1 * LEVELS.vdd, f"out is {above:.3f} V above vm and {below:.3f} V below"


# output sense

@pytest.mark.parametrize("form", sorted(FORMS))
def test_out_rises_when_vp_exceeds_vm(workdir, form):
    above, below = out_levels(cell(form, workdir), workdir / "run")
    print(f"{form} buffer at {LEVELS.name}: out {above:.4f} V with vp above vm, {below:.4f} V below")
    check_sense(above, below)


@pytest.mark.parametrize("form", sorted(FORMS))
def test_swapped_pair_is_caught(workdir, form):
    reversed_cell = swapped(cell(form, workdir), *PAIRS[form])
    with pytest.raises(AssertionError, match="^out is"):
        check_sense(*out_levels(reversed_cell, workdir / "run"))


# nmos buffer tail

def test_nmos_tail_is_saturated_at_ss_0c(workdir):
    run = spice.run(BENCHES / "headroom_nmos_buffer.sp", workdir / "run", TAIL, [cell("nmos", workdir)])
    margin = run.figure("mbt_headroom_mv")
    print(f"MBT at {TAIL.name}, vref {dict(TAIL.params)['vref']} V: V_DS - V_DSAT = {margin:.1f} mV")
    assert run.figure("mbt_vds_mv") == pytest.approx(run.figure("bt_mv"))
    assert margin == pytest.approx(run.figure("mbt_vds_mv") - run.figure("mbt_vdsat_mv"))
    assert margin > 0


def test_nmos_headroom_deck_fails_on_the_pmos_form(workdir):
    with pytest.raises(spice.SpiceError, match=r"no such device .*xmbt\.nsg13_lv_nmos"):
        spice.run(BENCHES / "headroom_nmos_buffer.sp", workdir / "run", TAIL, [cell("pmos", workdir)])
