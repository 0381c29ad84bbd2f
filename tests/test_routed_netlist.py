# ============================================================================
# test_routed_netlist.py  Routed gate netlist to SPICE subcircuit
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import routed_netlist  # noqa: E402
from rotsa.routed_netlist import NetlistError  # noqa: E402

ROUTED = ROOT / "tests" / "cases" / "routed"

TINY = """\
.subckt tiny a y z vdd vss
X1 a vss vss vdd vdd n_bus_0 sky130_fd_sc_hd__inv_1
Xu_1__x n_bus_0 vss vss vdd vdd y sky130_fd_sc_hd__inv_1
Xtie vss vss vdd vdd z open_tie_LO sky130_fd_sc_hd__conb_1
XFILLER_0_0 vss vss vdd vdd sky130_fd_sc_hd__fill_1
XTAP_1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1
.ends tiny
"""


def tiny(tmp_path, verilog=None, def_text=None, ports=("a", "y", "z")):
    verilog_path, def_path = ROUTED / "tiny.v", ROUTED / "tiny.def"
    if verilog is not None:
        verilog_path = tmp_path / "tiny.v"
        verilog_path.write_text(verilog)
    if def_text is not None:
        def_path = tmp_path / "tiny.def"
        def_path.write_text(def_text)
    return routed_netlist.subcircuit(verilog_path, def_path, ROUTED / "cells.spice",
                                     ROUTED / "cells.lef", "tiny", list(ports))


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------


def test_tiny_netlist_known_answer(tmp_path):
    # pins go in the kit's SPICE order whatever their Verilog order, supplies
    # by their LEF use, and the assign names the tie's net after port z
    text, counts = tiny(tmp_path)
    assert text == TINY
    assert counts == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__conb_1": 1,
                      "sky130_fd_sc_hd__fill_1": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}


def test_command_writes_the_include_and_subcircuit(tmp_path):
    out = tmp_path / "tiny.spice"
    status = routed_netlist.main([str(ROUTED / "tiny.v"), "--def", str(ROUTED / "tiny.def"),
                                  "--spice", str(ROUTED / "cells.spice"), "--lef", str(ROUTED / "cells.lef"),
                                  "--name", "tiny", "--ports", "a y z", "--out", str(out)])
    assert status == 0
    text = out.read_text()
    assert f".include {(ROUTED / 'cells.spice').resolve()}\n" in text
    assert text.endswith(TINY)


def test_missing_verilog_fails(tmp_path):
    with pytest.raises(NetlistError):
        routed_netlist.subcircuit(tmp_path / "none.v", ROUTED / "tiny.def", ROUTED / "cells.spice",
                                  ROUTED / "cells.lef", "tiny", ["a", "y", "z"])


@pytest.mark.parametrize("cut", ["endmodule\n", " assign z = n1;\nendmodule\n"])
def test_truncated_verilog_fails(tmp_path, cut):
    text = (ROUTED / "tiny.v").read_text()
    with pytest.raises(NetlistError):
        tiny(tmp_path, verilog=text[: text.index(cut)])


def test_garbled_verilog_fails(tmp_path):
    text = (ROUTED / "tiny.v").read_text().replace(".A(a)", ".A(a b)")
    with pytest.raises(NetlistError):
        tiny(tmp_path, verilog=text)


def test_undeclared_net_fails(tmp_path):
    text = (ROUTED / "tiny.v").read_text().replace(".A(a)", ".A(b)")
    with pytest.raises(NetlistError, match="undeclared"):
        tiny(tmp_path, verilog=text)


def test_unconnected_input_fails(tmp_path):
    text = (ROUTED / "tiny.v").read_text().replace(".A(a),", "")
    with pytest.raises(NetlistError, match="input A"):
        tiny(tmp_path, verilog=text)


def test_cell_without_spice_fails(tmp_path):
    text = (ROUTED / "tiny.v").read_text().replace("sky130_fd_sc_hd__inv_1 _1_", "sky130_fd_sc_hd__nokit_1 _1_")
    def_text = (ROUTED / "tiny.def").read_text().replace("_1_ sky130_fd_sc_hd__inv_1", "_1_ sky130_fd_sc_hd__nokit_1")
    with pytest.raises(NetlistError, match="nokit"):
        tiny(tmp_path, verilog=text, def_text=def_text)


def test_port_without_cell_fails(tmp_path):
    text = (ROUTED / "tiny.v").read_text().replace(" assign z = n1;\n", "")
    with pytest.raises(NetlistError, match="port z"):
        tiny(tmp_path, verilog=text)


def test_other_ports_fail(tmp_path):
    with pytest.raises(NetlistError, match="ports"):
        tiny(tmp_path, ports=("a", "y", "w"))


def test_unplaced_logic_cell_fails(tmp_path):
    def_text = (ROUTED / "tiny.def").read_text().replace("COMPONENTS 5", "COMPONENTS 4")
    def_text = "\n".join(line for line in def_text.splitlines() if "- tie " not in line)
    with pytest.raises(NetlistError, match="not placed"):
        tiny(tmp_path, def_text=def_text)


def test_placed_logic_cell_missing_from_verilog_fails(tmp_path):
    def_text = (ROUTED / "tiny.def").read_text().replace("COMPONENTS 5", "COMPONENTS 6").replace(
        "END COMPONENTS", "    - extra sky130_fd_sc_hd__buf_1 + PLACED ( 6000 2720 ) N ;\nEND COMPONENTS")
    with pytest.raises(NetlistError, match="supply-only"):
        tiny(tmp_path, def_text=def_text)


def test_def_count_mismatch_fails(tmp_path):
    def_text = (ROUTED / "tiny.def").read_text().replace("COMPONENTS 5", "COMPONENTS 7")
    with pytest.raises(NetlistError, match="header"):
        tiny(tmp_path, def_text=def_text)
