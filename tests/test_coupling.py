"""Coupling reader tests, on small extracted netlists written here."""

import pytest

from layout import coupling
from layout.coupling import NetlistError

NETLIST = """* demod, extracted by Magic
.subckt demod onp dp trkb held_bp held_bn vss
X0 onp trkb held_bp vss sky130_fd_pr__nfet_01v8 ad=0.105 pd=0.92 w=0.42 l=0.15
X1 held_bn vss sky130_fd_pr__cap_mim_m3_1 l=19.5 w=19.5
Cw0 trkb held_bp 8.831e-17
Cw1 held_bn trkb 14.4a
C2 held_bp trkb 2f $ a second piece of the same coupling
Cw3 dp
+ trkb 7.5e-17
Cw4 held_bp vss 0.0734p
.ends demod
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "demod.spice"
    path.write_text(NETLIST)
    return path


def test_values_and_pieces_add_up(netlist):
    pairs, nets = coupling.read(netlist)
    assert coupling.coupling(pairs, "trkb", "held_bp") == pytest.approx(88.31e-18 + 2e-15, rel=1e-9)
    assert coupling.coupling(pairs, "trkb", "held_bn") == pytest.approx(14.4e-18, rel=1e-9)
    assert coupling.coupling(pairs, "dp", "trkb") == pytest.approx(75e-18, rel=1e-9)
    assert coupling.coupling(pairs, "held_bp", "vss") == pytest.approx(73.4e-15, rel=1e-9)
    assert coupling.total(pairs, "trkb") == pytest.approx(88.31e-18 + 2e-15 + 14.4e-18 + 75e-18, rel=1e-9)

    # a net of the devices alone is known, with no coupling
    assert "onp" in nets
    assert coupling.coupling(pairs, "onp", "trkb") == 0.0


def test_order_of_the_two_nets_does_not_matter(netlist):
    pairs, _ = coupling.read(netlist)
    for first, second in (("held_bp", "trkb"), ("held_bn", "trkb"), ("dp", "trkb")):
        assert coupling.coupling(pairs, first, second) == coupling.coupling(pairs, second, first) > 0
    assert coupling.coupling(pairs, "held_bp", "trkb") > coupling.coupling(pairs, "held_bn", "trkb")


def test_table_prints_attofarads(netlist, capsys):
    assert coupling.main([str(netlist), "trkb", "--to", "held_bp", "held_bn", "dp"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[1].split() == ["net", "held_bp", "held_bn", "dp", "total", "fF"]
    assert lines[2].split() == ["trkb", "2088.3", "14.4", "75.0", "2.18"]


def test_garbled_or_missing_input_fails(tmp_path, netlist, capsys):
    cases = {
        "value": NETLIST.replace("14.4a", "14.4x"),
        "fields": NETLIST.replace("Cw1 held_bn trkb 14.4a", "Cw1 held_bn trkb"),
        "negative": NETLIST.replace("14.4a", "-14.4a"),
        "continuation": "+ trkb 7.5e-17\n" + NETLIST,
        "empty": "* demod, extracted by Magic\n.subckt demod a b\n.ends demod\n",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        with pytest.raises(NetlistError):
            coupling.read(path)
        assert coupling.main([str(path), "trkb"]) == 1
        print(f"{name}: rejected")
    with pytest.raises(NetlistError):
        coupling.read(tmp_path / "missing.spice")
    assert coupling.main([str(tmp_path / "missing.spice"), "trkb"]) == 1

    # a net that the extraction does not hold
    assert coupling.main([str(netlist), "trkb", "--to", "held_ap"]) == 1
    assert "held_ap" in capsys.readouterr().err
