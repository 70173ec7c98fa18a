"""Gate netlist to SPICE."""

import pytest

from rostra_lna.netlist import NetlistError, main, to_spice

from conftest import CASES

VERILOG = (CASES / "netlist_toggle.v").read_text()
CELLS = (CASES / "netlist_cells.spice").read_text()


def test_known_netlist_gives_known_spice():
    assert to_spice(VERILOG, CELLS, "netlist_toggle.v as SPICE") == (CASES / "netlist_toggle.sp").read_text()


def test_command_writes_the_subcircuit(tmp_path, capsys):
    output = tmp_path / "toggle.sp"
    assert main([str(CASES / "netlist_toggle.v"), str(CASES / "netlist_cells.spice"), str(output)]) == 0
    assert output.read_text() == (CASES / "netlist_toggle.sp").read_text()
    assert "wrote 5 instances" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index("endmodule")], "no module"),
    (lambda text: text.replace("sg13g2_tiehi", "sg13g2_tielo"), "not in the library"),
    (lambda text: text.replace(".L_HI(", ".L_LO("), "has no pin L_LO"),
    (lambda text: text.replace(".D(net1),", ".D(net1) .D(net1),"), "connected twice"),
    (lambda text: text.replace(".A(clk)", ".A(1'b0)"), "cannot read connection"),
    (lambda text: text.replace(" input rst_n;", ""), "no direction"),
    (lambda text: text.replace(" wire net1;", " wire net1;\n assign net1 = clk;"), "assign"),
    (lambda text: text.replace("(.A(clk));", "(.A(clk))"), "without ';'"),
    (lambda text: text.replace("net1", "VDD"), "supply pin"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        to_spice(change(VERILOG), CELLS)


def test_missing_input_exits_non_zero(tmp_path, capsys):
    output = tmp_path / "toggle.sp"
    assert main([str(tmp_path / "absent.v"), str(CASES / "netlist_cells.spice"), str(output)]) == 1
    assert not output.exists()
    assert "netlist:" in capsys.readouterr().err
