import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import netlist_spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "netlist"
PORTS = ["OUT", "RSTN", "MC", "MCQ"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def library():
    return netlist_spice.kit_pins((CASES / "cells.spice").read_text())


def convert(verilog, ports=PORTS):
    return netlist_spice.to_spice(verilog, library(), ports, "register.v")


def register():
    return (CASES / "register.v").read_text()


def test_known_netlist():
    assert convert(register()) == (CASES / "register.spice").read_text()


def test_continuation_line_read():
    assert library()["test_flop"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_port_order_followed():
    text = convert(register(), ["MCQ", "MC", "RSTN", "OUT"])
    assert ".subckt husdiv_mc VDD VSS MCQ MC RSTN OUT\n" in text


@pytest.mark.skipif(not KIT_CELLS.exists(), reason="the kit's cell library is not installed")
def test_kit_flop_pin_order():
    kit = netlist_spice.kit_pins(KIT_CELLS.read_text())
    verilog = register().replace("test_flop", "sky130_fd_sc_hd__dfrtp_1") \
        .replace("test_buffer", "sky130_fd_sc_hd__buf_1")
    text = netlist_spice.to_spice(verilog, kit, PORTS, "register.v")
    assert "XMCQ__DFF_PN0_ OUT net1 RSTN VSS VSS VDD VDD net2 sky130_fd_sc_hd__dfrtp_1\n" in text
    assert "Xoutput2 net2 VSS VSS VDD VDD MCQ sky130_fd_sc_hd__buf_1\n" in text


@pytest.mark.parametrize("old, new", [
    ("test_buffer input1", "test_inverter input1"),             # a cell the library lacks
    (".RESET_B(RSTN),", ""),                                      # a pin left out
    (".A(MC),", ".A(MC), .B(net1),"),                             # a pin the cell lacks
    (" wire net2;", " wire [1:0] net2;"),                         # a bus
    (" wire net2;", " wire net2;\n assign MCQ = net2;"),          # an assign
    (".A(MC)", ".A(1'b0)"),                                       # a constant
    (" input RSTN;", ""),                                         # a port not declared
    ("endmodule", ""),                                            # cut short
    ("test_buffer output2", "test_buffer input1"),                # an instance twice
    (".A(net2)", ".A(NET1)"),                                     # two nets one in SPICE
    (".A(net2)", ".A(vdd)"),                                      # a net onto the supply
    ("    .X(net1));", "    .X(net1)) extra;"),                   # a statement not read
])
def test_unread_netlist_fails(old, new):
    verilog = register()
    assert old in verilog
    with pytest.raises(netlist_spice.NetlistError):
        convert(verilog.replace(old, new, 1))


def test_ports_asked_must_match():
    with pytest.raises(netlist_spice.NetlistError):
        convert(register(), ["OUT", "RSTN", "MC"])


def test_empty_library_fails():
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.kit_pins("* no cells here\n")


def test_command_line(tmp_path, capsys):
    output = tmp_path / "husdiv_mc.spice"
    arguments = [str(CASES / "register.v"), str(CASES / "cells.spice"), "--ports", " ".join(PORTS),
                 "--output", str(output)]
    assert netlist_spice.main(arguments) == 0
    assert output.read_text().splitlines()[1:] == (CASES / "register.spice").read_text().splitlines()[1:]
    output.unlink()
    arguments[0] = str(tmp_path / "missing.v")
    assert netlist_spice.main(arguments) == 1
    assert not output.exists()
