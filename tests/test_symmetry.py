from pathlib import Path

import pytest

from sugiweave.cells.lna import Lna
from sugiweave.checks import symmetry
from sugiweave.checks.symmetry import LNA_SWAP, asymmetry, coupling_problems, subcircuits

ROOT = Path(__file__).resolve().parents[1]


def lna_netlist():
    return Lna.from_design(ROOT / "design" / "lna.toml").netlist()


def problems(text):
    cells = subcircuits(text)
    return asymmetry(cells, "lna", LNA_SWAP) + coupling_problems(cells, "lna")


# THE LNA
def test_lna_netlist_maps_onto_itself():
    assert problems(lna_netlist()) == []


def test_lna_netlist_coupling_capacitors_come_from_the_other_input():
    cells = subcircuits(lna_netlist())
    caps = {i.name: i.nodes for i in cells["lna"][1] if i.name.startswith("XC")}
    assert caps == {"XC3": ("g1", "inn"), "XC4": ("g2", "inp"), "XC1": ("g3", "inn"),
                    "XC2": ("g4", "inp")}
    assert coupling_problems(cells, "lna") == []


# ONE-SIDED FAULTS
@pytest.mark.parametrize("line, fed", [
    ("XC3 g1 inn", "XC3 g1 inp"),
    ("XC4 g2 inp", "XC4 g2 inn"),
    ("XC1 g3 inn", "XC1 g3 inp"),
    ("XC2 g4 inp", "XC2 g4 inn"),
])
def test_a_capacitor_fed_from_its_own_input_is_seen(line, fed):
    text = lna_netlist().replace(line, fed)
    found = problems(text)
    assert any("the input of its own half" in p for p in found)
    assert any("times mirrored" in p for p in found)


def test_a_unit_of_one_half_alone_resized_is_seen():
    lna = Lna.from_design(ROOT / "design" / "lna.toml")
    text = lna.netlist()
    unit = next(line for line in text.splitlines() if line.startswith("XB2 "))
    text = text.replace(unit, unit.replace(" l=0.13u", " l=0.15u"), 1)
    found = problems(text)
    assert any(lna.input_pair.name() in p or lna.gm_pair.name() in p for p in found)


@pytest.mark.parametrize("old, new", [
    ("XR5 outp vss vss", "XR5 outp vdd vss"),
    ("XR2 g2 vbp vss", "XR2 g2 vbn vss"),
])
def test_a_one_sided_connection_is_seen(old, new):
    assert problems(lna_netlist().replace(old, new))


def test_both_sides_changed_alike_stay_symmetric():
    text = lna_netlist().replace("XR5 outp vss vss", "XR5 outp vdd vss")
    text = text.replace("XR6 outn vss vss", "XR6 outn vdd vss")
    assert problems(text) == []


# SMALL NETLISTS
PAIR = """.subckt pr da db ga gb sa sb b
XA1 da ga sa b nmos w=1u
XB1 db gb sb b nmos w=1u
.ends pr
"""


def top(*lines):
    return PAIR + ".subckt lna inp inn outp outn\n" + "\n".join(lines) + "\n.ends lna\n"


def test_side_ports_are_two_letter_a_and_b():
    assert symmetry.side_ports(("da", "db", "ga", "gb", "sa", "sb", "b")) == {
        "da": "db", "db": "da", "ga": "gb", "gb": "ga", "sa": "sb", "sb": "sa"}
    assert symmetry.side_ports(("top", "bot")) == {}
    assert symmetry.side_ports(("ia", "ob")) == {}


def test_pair_swapped_by_its_side_ports():
    assert asymmetry(subcircuits(top("XM outp outn g1 g2 inp inn 0 pr")), "lna", LNA_SWAP) == []
    # the pair wired with both drains on one output
    assert asymmetry(subcircuits(top("XM outp outp g1 g2 inp inn 0 pr")), "lna", LNA_SWAP)


def test_asymmetric_child_is_seen():
    text = top("XM outp outn g1 g2 inp inn 0 pr").replace("XB1 db gb sb b nmos w=1u",
                                                          "XB1 db gb sb b nmos w=2u")
    found = asymmetry(subcircuits(text), "lna", LNA_SWAP)
    assert any(p.startswith("pr:") for p in found)


def test_coupling_in_both_orders_of_the_capacitor():
    text = top("XM outp outn g1 g2 inp inn 0 pr", "XC1 g1 inn cap", "XC2 inp g2 cap")
    text = ".subckt cap top bot\n.ends cap\n" + text
    assert coupling_problems(subcircuits(text), "lna") == []
    wrong = text.replace("XC2 inp g2 cap", "XC2 inn g2 cap")
    assert coupling_problems(subcircuits(wrong), "lna") == [
        "XC2: XMb's gate g2 is fed from inn, the input of its own half"]


@pytest.mark.parametrize("old, new, message", [
    ("XC3 g1 inn", "XC3 g1 vss", "XC3: XM12a's gate g1 is fed from vss, which is no input"),
    ("XC1 g3 inn", "XC1 g3 g4", "XC1: XM34a's gate g3 is fed from g4, which is no input"),
])
def test_a_capacitor_fed_from_no_input_is_seen(old, new, message):
    cells = subcircuits(lna_netlist().replace(old, new))
    assert message in coupling_problems(cells, "lna")


def test_a_gate_without_its_capacitor_is_seen():
    # C3 taken out of the netlist (the c3_open case): M1's gate hangs on R1 alone
    text = "\n".join(line for line in lna_netlist().splitlines()
                     if not line.startswith("XC3 "))
    assert coupling_problems(subcircuits(text), "lna") == [
        "XM12a's gate g1 has no coupling capacitor"]


def test_netlist_without_a_pair_fails():
    text = ".subckt lna inp inn outp outn\nXR1 inp inn rppd w=1u\n.ends lna\n"
    assert coupling_problems(subcircuits(text), "lna") == ["lna: no pair found"]


# GARBLED INPUT
@pytest.mark.parametrize("text, message", [
    (".subckt lna a b\nR1 a b 1k\n.ends lna\n", "does not follow"),
    (".subckt lna a b\nXR1 a b rppd\n", "has no .ends"),
    ("XR1 a b rppd\n", "outside a subcircuit"),
    (".ends lna\n", "outside a subcircuit"),
    (".subckt lna a b\n.subckt inner c\n.ends inner\n.ends lna\n", "unexpected .subckt"),
    (".subckt lna a b\nXR1 w=1u\n.ends lna\n", "without nodes"),
    ("+ a b\n", "nothing before it"),
])
def test_garbled_netlist_raises(text, message):
    with pytest.raises(ValueError, match=message):
        subcircuits(text)


def test_missing_cell_and_swap_mapped_twice_raise():
    cells = subcircuits(top("XM outp outn g1 g2 inp inn 0 pr"))
    with pytest.raises(ValueError, match="no subcircuit"):
        asymmetry(cells, "nothing", LNA_SWAP)
    with pytest.raises(ValueError, match="mapped twice"):
        asymmetry(cells, "lna", {"inp": "inn", "inn": "outp"})


def test_instance_with_the_wrong_node_count_raises():
    with pytest.raises(ValueError, match="nodes for"):
        asymmetry(subcircuits(top("XM outp outn g1 g2 inp inn pr")), "lna", LNA_SWAP)


def test_command_line(tmp_path, capsys):
    good = tmp_path / "good.spice"
    good.write_text(lna_netlist())
    assert symmetry.main([str(good), "lna"]) == 0
    bad = tmp_path / "bad.spice"
    bad.write_text(lna_netlist().replace("XC3 g1 inn", "XC3 g1 inp"))
    assert symmetry.main([str(bad), "lna"]) == 1
    assert "FAIL XC3" in capsys.readouterr().out
    assert symmetry.main([]) == 2
