"""Gate netlist conversion tests"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gates_to_spice  # noqa: E402

KIT_CELLS = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def small():
    return json.loads((ROOT / "tests/cases/gates_small.json").read_text())


def test_cells_follow_kit_port_order():
    orders = gates_to_spice.kit_port_orders(KIT_CELLS)
    text = gates_to_spice.convert(small(), "pair", orders, ["a", "y", "vdd", "vss"])
    lines = text.splitlines()
    assert lines[1] == ".subckt pair a y vdd vss"
    assert "xg1 a vss vss vdd vdd n_middle sky130_fd_sc_hd__inv_1" in lines
    # a constant one goes to vdd, not to vss
    assert "xg2 n_middle vdd vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in lines
    assert "xg3 vss vss vdd vdd n_tie unused_g3_lo sky130_fd_sc_hd__conb_1" in lines
    assert lines[-1] == ".ends pair"


def test_unknown_cell_fails():
    netlist = small()
    netlist["modules"]["pair"]["cells"]["g1"]["type"] = "nokit_inv"
    with pytest.raises(ValueError):
        gates_to_spice.convert(netlist, "pair", gates_to_spice.kit_port_orders(KIT_CELLS), ["a", "y", "vdd", "vss"])


def test_missing_input_pin_fails():
    netlist = small()
    del netlist["modules"]["pair"]["cells"]["g2"]["connections"]["B"]
    with pytest.raises(ValueError):
        gates_to_spice.convert(netlist, "pair", gates_to_spice.kit_port_orders(KIT_CELLS), ["a", "y", "vdd", "vss"])


def test_wrong_port_or_top_fails():
    orders = gates_to_spice.kit_port_orders(KIT_CELLS)
    with pytest.raises(ValueError):
        gates_to_spice.convert(small(), "pair", orders, ["a", "z", "vdd", "vss"])
    with pytest.raises(ValueError):
        gates_to_spice.convert(small(), "other", orders, ["a", "y", "vdd", "vss"])
