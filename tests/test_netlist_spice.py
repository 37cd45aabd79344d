import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import netlist_spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist"


def kit():
    return netlist_spice.read_kit_ports((CASES / "kit.spice").read_text())


def order():
    return netlist_spice.read_reference_ports((CASES / "reference.spice").read_text(), "pair")


def test_known_answer():
    text = netlist_spice.convert((CASES / "pair.v").read_text(), kit(), order())
    assert text.splitlines() == [
        ".subckt pair a b y vdd vss",
        "x_1_ _0_ a b vdd vss sg13g2_nand2_1",
        "x_2_ y _0_ vdd vss sg13g2_inv_1",
        ".ends pair",
    ]


def test_pins_follow_the_kit_order_not_the_verilog_order():
    ports = kit()
    ports["sg13g2_nand2_1"] = ["Y", "B", "A", "VDD", "VSS"]
    text = netlist_spice.convert((CASES / "pair.v").read_text(), ports, order())
    assert "x_1_ _0_ b a vdd vss sg13g2_nand2_1" in text.splitlines()


def test_swapped_reference_order_is_kept():
    text = netlist_spice.convert((CASES / "pair.v").read_text(), kit(), ["b", "a", "y", "vdd", "vss"])
    assert text.splitlines()[0] == ".subckt pair b a y vdd vss"


def test_bus_bits_and_hierarchy_names():
    assert netlist_spice.spice_name("\\k[4] ") == "k4"
    assert netlist_spice.spice_name("\\gate.enable ") == "gate_enable"
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.spice_name("\\a+b ")


def test_unknown_cell_fails():
    text = (CASES / "pair.v").read_text().replace("sg13g2_inv_1", "sg13g2_inv_9")
    with pytest.raises(netlist_spice.NetlistError, match="not a kit cell"):
        netlist_spice.convert(text, kit(), order())


def test_unknown_pin_fails():
    text = (CASES / "pair.v").read_text().replace(".A(_0_)", ".Z(_0_)")
    with pytest.raises(netlist_spice.NetlistError, match="no pin Z"):
        netlist_spice.convert(text, kit(), order())


def test_unconnected_input_fails():
    text = (CASES / "pair.v").read_text().replace("    .A(_0_),\n", "")
    with pytest.raises(netlist_spice.NetlistError, match="input A"):
        netlist_spice.convert(text, kit(), order())


def test_port_mismatch_fails():
    with pytest.raises(netlist_spice.NetlistError, match="ports differ"):
        netlist_spice.convert((CASES / "pair.v").read_text(), kit(), ["a", "y", "vdd", "vss"])


def test_assign_fails():
    text = (CASES / "pair.v").read_text().replace("endmodule", "  assign y = a;\nendmodule")
    with pytest.raises(netlist_spice.NetlistError, match="assign"):
        netlist_spice.convert(text, kit(), order())


def test_garbled_input_fails():
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.convert((CASES / "garbled.v").read_text(), kit(), order())


def test_missing_file_fails(tmp_path):
    status = netlist_spice.main([str(tmp_path / "absent.v"), "--kit", str(CASES / "kit.spice"),
                                 "--like", str(CASES / "reference.spice"), "--name", "pair", "-o", str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_subcircuit(tmp_path):
    out = tmp_path / "out.spice"
    status = netlist_spice.main([str(CASES / "pair.v"), "--kit", str(CASES / "kit.spice"),
                                 "--like", str(CASES / "reference.spice"), "--name", "pair", "-o", str(out)])
    assert status == 0
    assert "x_2_ y _0_ vdd vss sg13g2_inv_1" in out.read_text()


def test_wire_load_scales_with_the_pins_on_each_net():
    text = netlist_spice.convert((CASES / "pair.v").read_text(), kit(), order(), wire_ff_per_pin=1.5)
    lines = text.splitlines()
    # _0_ joins the nand's output and the inverter's input: two pins, twice a port's load
    assert "cwire__0_ _0_ vss 3f" in lines
    assert "cwire_a a vss 1.5f" in lines
    assert "cwire_y y vss 1.5f" in lines
    assert not any(line.startswith("cwire_vdd") or line.startswith("cwire_vss") for line in lines)
    assert lines[-1] == ".ends pair"


def test_no_wire_load_by_default():
    text = netlist_spice.convert((CASES / "pair.v").read_text(), kit(), order())
    assert "cwire" not in text


def test_negative_wire_load_fails():
    with pytest.raises(netlist_spice.NetlistError, match="negative"):
        netlist_spice.convert((CASES / "pair.v").read_text(), kit(), order(), wire_ff_per_pin=-1.0)
