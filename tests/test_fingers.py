# ============================================================================
# test_fingers.py  Parallel fingers merged in an extracted netlist
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import fingers  # noqa: E402
from rotsa.fingers import NetlistError  # noqa: E402

PAIR = ROOT / "tests" / "cases" / "fingers" / "pair.spice"


def cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line[:1] in "XC" and line.split()}


def params(card):
    return dict(field.split("=", 1) for field in card if "=" in field)


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------


def test_four_fingers_become_one_device_and_the_dummy_none():
    text, (devices, merged, dropped) = fingers.merge(PAIR.read_text())
    found = cards(text)
    assert (devices, merged, dropped) == (7, 3, 1)
    assert "X0" in found and not {"X1", "X2", "X3", "X4"} & set(found)
    merged_card = params(found["X0"])
    assert merged_card["m"] == "4" and merged_card["mult"] == "4"
    assert found["X0"][1:5] == ["a", "g", "b", "vss"]


def test_diffusion_figures_are_averaged_with_the_reversed_finger_mirrored():
    text, _ = fingers.merge(PAIR.read_text())
    merged_card = params(cards(text)["X0"])
    # drains on a: 0.6, 0.6 (X1 reversed), 0.6, 0.2
    assert float(merged_card["ad"]) == pytest.approx(0.5)
    assert float(merged_card["as"]) == pytest.approx(0.3)
    assert float(merged_card["pd"]) == pytest.approx((4.6 * 3 + 1.8) / 4)
    assert float(merged_card["ps"]) == pytest.approx(2.3)
    assert merged_card["w"] == "2" and merged_card["l"] == "0.5"


def test_a_pair_that_is_not_parallel_stays():
    text, _ = fingers.merge(PAIR.read_text())
    found = cards(text)
    assert "X5" in found and "X6" in found
    assert "m" not in params(found["X5"]) and "m" not in params(found["X6"])


def test_capacitors_resistors_and_ports_are_kept():
    text, _ = fingers.merge(PAIR.read_text())
    found = cards(text)
    for name in ("X7", "X8", "Cw0", "Cw1"):
        assert name in found
    assert found["Cw0"] == ["Cw0", "a", "b", "7.2e-15"]
    assert ".subckt pair a b g vdd vss" in text and ".ends pair" in text


def test_a_device_with_an_existing_multiplier_counts_its_copies():
    netlist = """.subckt two a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1 m=3
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=5 pd=1 as=1 ps=1 w=2 l=1
.ends two
"""
    text, (devices, merged, _) = fingers.merge(netlist)
    card = params(cards(text)["X0"])
    assert (devices, merged) == (2, 1)
    assert card["m"] == "4" and float(card["ad"]) == pytest.approx(2.0)


def test_unequal_widths_are_not_merged():
    netlist = """.subckt two a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends two
"""
    _, (devices, merged, _) = fingers.merge(netlist)
    assert (devices, merged) == (2, 2)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        fingers.merge(".subckt x a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l\n.ends x\n")


def test_missing_width_fails():
    with pytest.raises(NetlistError):
        fingers.merge(".subckt x a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 l=1\n.ends x\n")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(NetlistError):
        fingers.merge("* nothing here\nCw0 a b 1e-15\n")


def test_missing_or_empty_file_fails_on_the_command_line(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x a\nCw0 a 0 1e-15\n.ends x\n")
    assert fingers.main([str(empty), "-o", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_line_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    assert fingers.main([str(PAIR), "-o", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* Written by python -m rotsa.fingers")
    assert "m=4" in text
