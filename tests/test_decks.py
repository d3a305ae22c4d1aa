"""Pin counts of the project's own sub-circuits where benches and circuits instantiate them, and the cell lists that build the whole chip."""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments and control blocks dropped."""
    lines = []
    control = False
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split(";")[0].rstrip()
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if control:
            control = not word.startswith(".endc")
            continue
        if not word or word.startswith("*"):
            continue
        if word.startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit_pins(paths):
    pins = {}
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                pins[words[1].lower()] = len([word for word in words[2:] if "=" not in word])
    return pins


def instances(path, known):
    """Instances of known sub-circuits in a file, as (line, name, nodes given, sub-circuit)."""
    found = []
    for line in logical_lines(path):
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or len(words) < 2:
            continue
        subcircuit = words[-1].lower()
        if subcircuit in known:
            found.append((line, words[0], len(words) - 2, subcircuit))
    return found


PINS = subcircuit_pins(sorted((ROOT / "circuits").glob("*.spice")))
FILES = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc")) + sorted((ROOT / "circuits").glob("*.spice"))


def test_the_circuits_define_the_top_and_its_routes():
    assert PINS["vmix_top"] == 14
    assert PINS["vmix_wires"] == 28


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_instance_has_the_pins_of_its_subcircuit(path):
    for line, name, given, subcircuit in instances(path, PINS):
        assert given == PINS[subcircuit], f"{path.name}: {name} gives {given} nodes to {subcircuit}, which has {PINS[subcircuit]}"


def test_a_missing_pin_is_caught(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt pair a b c\nR1 a b 1k\n.ends pair\nX1 n1 n2\n+ pair\nX2 n1 n2 n3 pair w=1\n")
    pins = subcircuit_pins([deck])
    found = {name: given for _, name, given, _ in instances(deck, pins)}
    assert pins == {"pair": 3}
    assert found == {"X1": 2, "X2": 3}


# CELL LISTS OF THE CONFIGURATIONS
CONFIGURATIONS = [ROOT / "signoff" / "downmixer.toml", ROOT / "records" / "records.toml", *sorted((ROOT / "crossings").glob("*.toml"))]


def top_cells():
    """Library cells that vmix_top instantiates, those with a file of their own under circuits/."""
    top = ROOT / "circuits" / "vmix_top.spice"
    return {subcircuit for _, _, _, subcircuit in instances(top, PINS) if (ROOT / "circuits" / f"{subcircuit}.spice").is_file()}


def cell_lists(path):
    config = tomllib.loads(path.read_text())
    lists = [("library", config["library"]["cells"])]
    lists += [(bench["name"], bench["cell"]) for bench in config.get("bench", []) if "cell" in bench]
    return lists


def test_the_top_instantiates_the_match():
    assert "rf_match" in top_cells()


@pytest.mark.parametrize("path", CONFIGURATIONS, ids=lambda path: path.name)
def test_every_whole_chip_cell_list_holds_the_cells_of_the_top(path):
    # A list that holds the IF amplifier builds the whole chip, whether from vmix_top or cell by cell
    for name, cells in cell_lists(path):
        if "if_amp" in cells:
            missing = top_cells() - set(cells)
            assert not missing, f"{path.name}: {name} lacks {sorted(missing)}"
