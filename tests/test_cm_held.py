import pytest

from benches.cm_held import schematic_netlist, without_subcircuit
from model.blocks import BlockError

EXTRACTED = """* extracted
.subckt bootswitch a b on vdd vss
m1 a on b vss nfet
.ends
.subckt amp inp inn outp outn vdd vss
c1 outp outn 1f
m1 outp inp vss vss nfet
.ends amp
"""


def test_drawn_amp_is_replaced_by_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    text = schematic_netlist(path)
    assert "c1 outp outn" not in text
    assert "m1 a on b vss nfet" in text
    for cell in ("opamp", "cmfb", "amp"):
        assert f".subckt {cell} " in text


def test_included_netlist_is_followed(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    top = tmp_path / "top.spice"
    top.write_text(".include cells.spice\n")
    assert "c1 outp outn" not in schematic_netlist(top)


def test_missing_amp_fails():
    with pytest.raises(BlockError):
        without_subcircuit(".subckt bootswitch a b\n.ends\n", "amp")


def test_unterminated_amp_fails():
    with pytest.raises(BlockError):
        without_subcircuit(".subckt amp a b\nc1 a b 1f\n", "amp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError):
        schematic_netlist(tmp_path / "absent.spice")
