"""Wire capacitance of the routed logic from the flow's extraction."""

import pytest

from rostra_lna.wireload import NetlistError, loaded_netlist, main, read_spef

from conftest import CASES

CDL = (CASES / "wireload.cdl").read_text()
SPEF = (CASES / "wireload.spef").read_text()


def sections_reversed(text):
    """The same parasitics with the nets in the opposite order."""
    head, *nets = text.split("*D_NET")
    return head + "".join("*D_NET" + net for net in reversed(nets))


def test_known_parasitics_give_each_net_its_capacitance():
    ground, pairs = read_spef(SPEF)
    assert ground == pytest.approx({"a": 3e-15, "n1": 3.5e-15, "y": 2e-15}, rel=1e-9)
    assert pairs == pytest.approx({("n1", "y"): 0.5e-15}, rel=1e-9)


def test_coupling_listed_under_both_nets_counts_once_in_either_order():
    for text in (SPEF, sections_reversed(SPEF)):
        ground, pairs = read_spef(text)
        assert pairs[("n1", "y")] == pytest.approx(0.5e-15, rel=1e-9)
        assert ground["y"] == pytest.approx(2e-15, rel=1e-9)


def test_femtofarad_unit_scales_every_value():
    ground, _ = read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert ground["a"] == pytest.approx(3e-18, rel=1e-9)


def test_loaded_netlist_puts_capacitors_inside_the_subcircuit():
    lines, masters, total = loaded_netlist(CDL, SPEF, "top", "VSS")
    assert lines[0].split()[:2] == [".SUBCKT", "top"]
    assert lines[-1].split()[0] == ".ENDS"
    capacitors = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("C")}
    assert sorted(capacitors.values()) == [["a", "VSS", "3e-15"], ["n1", "VSS", "3.5e-15"],
                                           ["n1", "y", "5e-16"], ["y", "VSS", "2e-15"]]
    assert masters == {"sg13g2_inv_1"}
    assert total == pytest.approx(9e-15, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.rsplit("*END", 1)[0], "no \\*END"),
    (lambda text: text.replace("2 *2:A 0.002", "2 *2:A 0.00x"), "not a number"),
    (lambda text: text.replace("*C_UNIT 1 PF\n", ""), "no C_UNIT"),
    (lambda text: text.replace("*I *3:A I *D sg13g2_inv_1\n", ""), "belongs to no net"),
    (lambda text: text.replace("1 y 0.002", "1 y -0.002"), "negative"),
    (lambda text: text.split("*D_NET")[0], "no D_NET"),
])
def test_garbled_parasitics_fail(change, message):
    with pytest.raises(NetlistError, match=message):
        read_spef(change(SPEF))


def test_net_missing_from_the_netlist_fails():
    with pytest.raises(NetlistError, match="missing from top: n1"):
        loaded_netlist(CDL.replace("n1", "n9"), SPEF, "top", "VSS")


def test_unlisted_cell_fails(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "sg13g2_inv_1"\nparasitics = "c"\n')
    cdl = tmp_path / "top.cdl"
    cdl.write_text(CDL)
    spef = tmp_path / "top.spef"
    spef.write_text(SPEF)
    output = tmp_path / "wired.cdl"
    assert main([str(cdl), str(spef), str(output), "--subckt", "top", "--listed-in", str(config)]) == 0
    assert "CCOUPLE0 n1 y 5e-16" in output.read_text()

    config.write_text('[[cell]]\nname = "sg13g2_inv_1"\n')
    assert main([str(cdl), str(spef), str(output), "--subckt", "top", "--listed-in", str(config)]) == 1
    assert "sg13g2_inv_1" in capsys.readouterr().err
