import json
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
WRITER = Path(__file__).parent.parent / "rtl" / "write_spice.py"


def run(output, *extra, netlist=CASES / "logic_inverter.json"):
    command = [sys.executable, str(WRITER), *extra, str(netlist), str(CASES / "logic_cells.spice"), str(output)]
    return subprocess.run(command, capture_output=True, text=True)


def test_expected_order_writes_the_subcircuit(tmp_path):
    output = tmp_path / "logic.spice"
    result = run(output, "--ports", "a y")
    assert result.returncode == 0
    assert output.read_text().splitlines() == [".subckt loop_logic vdd vss a y", "X1 y a vdd vss inv_cell", ".ends loop_logic"]


def test_swapped_order_fails(tmp_path):
    output = tmp_path / "logic.spice"
    result = run(output, "--ports", "y a")
    assert result.returncode != 0
    assert "differs" in result.stderr
    assert not output.exists()


def test_missing_port_fails(tmp_path):
    result = run(tmp_path / "logic.spice", "--ports", "a")
    assert result.returncode != 0


def test_unknown_cell_fails(tmp_path):
    netlist = json.loads((CASES / "logic_inverter.json").read_text())
    netlist["modules"]["loop_logic"]["cells"]["u1"]["type"] = "nand_cell"
    changed = tmp_path / "changed.json"
    changed.write_text(json.dumps(netlist))
    result = run(tmp_path / "logic.spice", "--ports", "a y", netlist=changed)
    assert result.returncode != 0
