import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import netlist_spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist"

# wiring of pair.v as the flow's extraction would give it, typed in
ROUTED_SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "pair"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 _0_
*2 a
*3 b
*4 y

*PORTS
a I
b I
y O

*D_NET *1 0.0025
*CONN
*I *5:Y O *D sg13g2_nand2_1
*I *6:A I *D sg13g2_inv_1
*CAP
1 *5:Y 0.001
2 *6:A 0.001
3 *6:A *4 0.0005
*RES
1 *5:Y *6:A 10.5
*END

*D_NET *2 0.0004
*CONN
*P a I
*I *5:A I *D sg13g2_nand2_1
*END

*D_NET *3 0.0006
*CONN
*P b I
*I *5:B I *D sg13g2_nand2_1
*END

*D_NET *4 0.0015
*CONN
*P y O
*I *6:Y O *D sg13g2_inv_1
*END
"""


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


def routed(**options):
    wire = netlist_spice.read_spef(ROUTED_SPEF)
    return netlist_spice.convert((CASES / "pair.v").read_text(), kit(), order(), wire_caps=wire, **options)


def test_spef_totals_in_farads():
    wire = netlist_spice.read_spef(ROUTED_SPEF)
    assert wire == pytest.approx({"_0_": 2.5e-15, "a": 0.4e-15, "b": 0.6e-15, "y": 1.5e-15}, rel=1e-9)


def test_spef_names_lose_their_escapes():
    text = ROUTED_SPEF.replace("*2 a", "*2 count\\[3\\]")
    assert "count[3]" in netlist_spice.read_spef(text)


def test_extracted_wiring_replaces_the_estimate():
    lines = routed().splitlines()
    # the total of each *D_NET, coupling included, to vss
    assert "cwire__0_ _0_ vss 2.5f" in lines
    assert "cwire_a a vss 0.4f" in lines
    assert "cwire_y y vss 1.5f" in lines
    assert lines[-1] == ".ends pair"


def test_spef_in_nanofarads_is_scaled():
    text = ROUTED_SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 NF")
    assert netlist_spice.read_spef(text)["y"] == pytest.approx(1.5e-12)


def test_net_without_extraction_fails():
    text = ROUTED_SPEF.replace("*D_NET *4 0.0015", "*D_NET *9 0.0015").replace(
        "*4 y", "*4 y\n*9 z")
    wire = netlist_spice.read_spef(text)
    with pytest.raises(netlist_spice.NetlistError, match="SPEF and netlist differ"):
        netlist_spice.convert((CASES / "pair.v").read_text(), kit(), order(), wire_caps=wire)


def test_garbled_spef_fails():
    text = ROUTED_SPEF.replace("*D_NET *2 0.0004", "*D_NET *2 0.0004x")
    with pytest.raises(netlist_spice.NetlistError, match="not a number"):
        netlist_spice.read_spef(text)
    with pytest.raises(netlist_spice.NetlistError, match="no \\*D_NET"):
        netlist_spice.read_spef("*SPEF\n*C_UNIT 1 PF\n")
    with pytest.raises(netlist_spice.NetlistError, match="unit"):
        netlist_spice.read_spef("*C_UNIT 1 QF\n*D_NET a 1\n")


def test_estimate_and_extraction_together_fail():
    with pytest.raises(netlist_spice.NetlistError, match="not both"):
        routed(wire_ff_per_pin=1.5)


def test_input_load_holds_pins_and_wire():
    pins = netlist_spice.read_liberty_pin_caps((CASES / "pins.lib").read_text())
    assert pins["sg13g2_nand2_1"] == pytest.approx({"A": 2e-15, "B": 3e-15})
    text = routed(pin_caps=pins)
    load = text[text.index(".subckt pair_load"):].splitlines()
    assert load[0] == ".subckt pair_load a b y vdd vss"
    # a: nand input A 2 fF and 0.4 fF of wire; y is an output and gets none
    assert load[1:] == ["cload_a a vss 2.4f", "cload_b b vss 3.6f", ".ends pair_load"]


def test_cells_without_devices_are_dropped_and_counted():
    kit_text = (CASES / "kit_fill.spice").read_text()
    assert netlist_spice.read_kit_empty(kit_text) == {"sg13g2_fill_1"}
    text = netlist_spice.convert((CASES / "fill.v").read_text(), netlist_spice.read_kit_ports(kit_text),
                                 ["a", "y", "vdd", "vss"], drop=netlist_spice.read_kit_empty(kit_text))
    lines = text.splitlines()
    assert lines[0] == "* 2 cells without devices left out: sg13g2_fill_1 2"
    assert lines[1:] == [".subckt pair a y vdd vss", "x_1_ y a vdd vss sg13g2_inv_1", ".ends pair"]


def test_routed_command_writes_both_subcircuits(tmp_path):
    out = tmp_path / "routed.spice"
    (tmp_path / "routed.spef").write_text(ROUTED_SPEF)
    status = netlist_spice.main([str(CASES / "pair.v"), "--kit", str(CASES / "kit.spice"),
                                 "--like", str(CASES / "reference.spice"), "--name", "pair",
                                 "--spef", str(tmp_path / "routed.spef"), "--liberty", str(CASES / "pins.lib"),
                                 "-o", str(out)])
    assert status == 0
    text = out.read_text()
    assert "cwire__0_ _0_ vss 2.5f" in text and ".ends pair_load" in text
