"""The mismatch attribution: which devices keep the kit's mismatch, and the decks it runs."""
import re
from pathlib import Path

import pytest

from sugiweave.analysis import mismatch_parts as mp
from sugiweave.cells.lna import Lna

ROOT = Path(__file__).resolve().parents[1]
NETLIST = """.subckt a d g s b
XA1 d g s b sg13_lv_nmos w=1u l=1u ng=1 m=1
R1 d s 1k
.ends a
.subckt c d g s b
XC1 d g s b sg13_lv_pmos w=1u l=1u ng=1 m=1
XC2 d g s b sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends c
"""


def test_devices_outside_the_group_lose_their_mismatch():
    out = mp.keep_only(NETLIST, {"a"})
    assert re.search(r"^XA1 .* m=1$", out, re.M)
    assert re.search(r"^XC1 .* m=1 mm_ok=0$", out, re.M)
    assert re.search(r"^XC2 .* m=1 mm_ok=0$", out, re.M)
    assert re.search(r"^R1 d s 1k$", out, re.M)


def test_the_other_group_the_other_way():
    out = mp.keep_only(NETLIST, {"c"})
    assert "XA1 d g s b sg13_lv_nmos w=1u l=1u ng=1 m=1 mm_ok=0" in out
    assert "mm_ok=0" not in "".join(l for l in out.splitlines() if l.startswith("XC"))


def test_a_group_without_devices_fails():
    with pytest.raises(mp.PartsError, match="no MOS device"):
        mp.keep_only(NETLIST, {"nothing"})
    assert mp.keep_only(NETLIST, set(), allow_none=True).count("mm_ok=0") == 3


def test_groups_cover_every_mos_subcircuit_once():
    lna = Lna.from_design(ROOT / "design" / "lna.toml")
    found, current = set(), None
    for line in lna.netlist().splitlines():
        m = re.match(r"\.subckt (\S+)", line)
        if m:
            current = m.group(1)
        if mp.MOS_LINE.match(line):
            found.add(current)
    named = [n for names in mp.groups(lna).values() for n in names]
    assert len(named) == len(set(named))
    assert set(named) == found


@pytest.mark.parametrize("resistors, section", [(False, "mos_tt_mismatch"),
                                                 (True, "res_typ_mismatch")])
def test_deck_switches_one_section_and_takes_the_seed(resistors, section):
    text = mp.deck(NETLIST, 7, resistors)
    assert f" {section}\n" in text and ".option seed=7" in text
    other = "res_typ_mismatch" if section == "mos_tt_mismatch" else "mos_tt_mismatch"
    assert other not in text


def test_sigma_of_known_values():
    assert mp.sigma_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)


@pytest.mark.parametrize("argv", [[], ["2"], ["x"], ["40", "extra"]])
def test_bad_arguments_fail(argv):
    assert mp.main(argv) == 2


def test_three_samples_of_the_replicas_alone():
    lna = Lna.from_design(ROOT / "design" / "lna.toml")
    net = mp.keep_only(lna.netlist(), mp.groups(lna)["replicas"])
    s = mp.run(net, 3, "test_replicas")
    assert s["i1"] > 0.1
    # the replicas' own spread hardly reaches the reference and mirrors
    assert s["bias"] < s["i1"] / 5
