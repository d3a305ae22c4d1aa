import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from pair_caps import NetlistError, couplings, main, table  # noqa: E402


def row(rows, pair, net):
    return next(found for found in rows if found[0] == pair and found[1] == net)


def test_known_netlist():
    rows = table(couplings(CASES / "pair_caps_core.spice", "vmix_core"))
    # parallel capacitors add up, a capacitor to its own net and other subcircuits count nothing
    assert row(rows, "x1/x2", "tail")[2:] == pytest.approx((1.2, 1.0, 0.2))
    assert row(rows, "x1/x2", "vss")[2:] == pytest.approx((0.75, 0.5, 0.25))
    assert row(rows, "outp/outn", "clkr")[2:] == pytest.approx((0.2, 0.0, 0.2))
    # the inputs and the clock keep the core's port names
    assert row(rows, "inp/inn", "clk")[2:] == pytest.approx((0.03, 0.0, 0.03))


def test_printed_table(capsys):
    assert main([str(CASES / "pair_caps_core.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["pair", "net", "first", "fF", "second", "fF", "diff", "fF"]
    assert "x1/x2       tail        1.200      1.000    +0.200" in lines


@pytest.mark.parametrize("case, message", [
    ("pair_caps_garbled.spice", "cannot read capacitance 'one-femto'"),
    ("pair_caps_unended.spice", "has no .ends"),
    ("pair_caps_missing.spice", "no such netlist"),
])
def test_bad_netlist(case, message, capsys):
    with pytest.raises(NetlistError, match=message):
        couplings(CASES / case, "vmix_core")
    assert main([str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_missing_cell():
    with pytest.raises(NetlistError, match="no subcircuit strongarm"):
        couplings(CASES / "pair_caps_core.spice", "strongarm")
