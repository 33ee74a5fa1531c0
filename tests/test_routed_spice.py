# Routed netlist converter tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from gyrator import routed_spice
from gyrator.routed_spice import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "routed_spice" / "two_bits.v"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELLS = STDCELL / "spice" / "sg13g2_stdcell.spice"
LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
PORTS = ["clk", "rst_n", "code"]


def report(message):
    print(f"test_routed_spice: {message}")


def convert(text, ports=PORTS):
    return routed_spice.convert(text, routed_spice.read_cells(CELLS), routed_spice.read_outputs(LEF), ports)


def instance_lines(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines() if line.startswith("x")}


def test_ports_follow_the_order_asked_for():
    spice, count = convert(CASE.read_text(), ["code", "rst_n", "clk"])
    head = next(line for line in spice.splitlines() if line.startswith(".subckt two_bits"))
    report(head)
    assert head.split()[2:] == ["code0", "code1", "rst_n", "clk", "vdd", "vss"]
    assert count == 4


def test_pins_follow_the_cell_library():
    lines = instance_lines(convert(CASE.read_text())[0])
    report(f"flip-flop {lines['xcode_0___dff_pn0_']}")
    assert lines["xcode_0___dff_pn0_"] == ["code0", "clk", "net1", "rst_n", "vdd", "vss", "sg13g2_dfrbpq_1"]
    assert lines["xoutput1"] == ["code1", "code0", "vdd", "vss", "sg13g2_buf_1"]


def test_open_output_gets_its_own_node():
    lines = instance_lines(convert(CASE.read_text())[0])
    assert lines["xclkload0"] == ["xclkload0_y_open", "clk", "vdd", "vss", "sg13g2_inv_1"]


def test_used_cells_are_copied_once():
    spice = convert(CASE.read_text())[0]
    subcircuits = [line.split()[1] for line in spice.splitlines() if line.lower().startswith(".subckt")]
    assert sorted(subcircuits) == ["sg13g2_buf_1", "sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_tiehi", "two_bits"]


def test_open_input_fails():
    text = CASE.read_text().replace("sg13g2_buf_1 output1 (.A(code[0]),", "sg13g2_buf_1 output1 (")
    with pytest.raises(NetlistError, match="input A of output1 is not connected"):
        convert(text)


def test_assign_fails():
    text = CASE.read_text().replace("endmodule", " assign code[1] = code[0];\nendmodule")
    with pytest.raises(NetlistError, match="cannot read statement"):
        convert(text)


def test_unknown_cell_fails():
    text = CASE.read_text().replace("sg13g2_inv_1 clkload0", "nokit_inv_1 clkload0")
    with pytest.raises(NetlistError, match="the cell library lacks"):
        convert(text)


def test_wrong_port_list_fails():
    with pytest.raises(NetlistError, match="do not match"):
        convert(CASE.read_text(), ["clk", "code"])


def test_net_on_a_supply_name_fails():
    text = CASE.read_text().replace("net1", "vdd")
    with pytest.raises(NetlistError, match="both map to vdd"):
        convert(text)


def test_command_writes_nothing_on_failure(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(CASE.read_text().replace("endmodule", ""))
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, "-m", "gyrator.routed_spice", str(broken), str(CELLS), str(LEF),
                             str(output), "--ports", " ".join(PORTS)], cwd=ROOT, capture_output=True, text=True)
    report(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0 and not output.exists()
