import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import chip_bench  # noqa: E402
import chip_post  # noqa: E402
from vmix_measure import MeasureError  # noqa: E402


def write_chip_wave(path, start, stop, lo_peak, lo_hz=59e9):
    """IF, LO leakage at the RF port and the RF source, on a 0.25 ps grid from start to stop."""
    time = np.arange(start, stop + 0.125e-12, 0.25e-12)
    differential = 0.02 * np.sin(2 * math.pi * 1e9 * time)
    rf = lo_peak * np.sin(2 * math.pi * lo_hz * time) + 0.005 * np.sin(2 * math.pi * (lo_hz + 1e9) * time)
    source = 0.01 * np.sin(2 * math.pi * (lo_hz + 1e9) * time)
    lines = ["time v(ifp) v(ifn) v(rf) v(rfsource) i(vdd)"]
    lines += [f"{t:.9e} {0.6 + d / 2:.9e} {0.6 - d / 2:.9e} {r:.9e} {s:.9e} -0.016" for t, d, r, s in zip(time, differential, rf, source)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """chip_bench with signoff's environment and an ngspice that records the deck it was given."""
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)
    decks = []
    monkeypatch.setattr(chip_bench, "write_deck",
                        lambda source, target, root, header, netlist, extra=(): decks.append((source, target, list(extra))))

    def fake_ngspice(deck, folder):
        times = {"isolation": (3.02e-9, 4.02e-9), "chip": (1.203e-6, 1.209e-6)}[deck.stem]
        write_chip_wave(folder / "chip.dat", *times, lo_peak=10 ** ((-50 - 10) / 20))
        return "code = 15\n"

    monkeypatch.setattr(chip_bench, "run_ngspice", fake_ngspice)
    return decks


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_a_corner_runs_the_whole_chip_deck(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert chip_bench.main([]) == 0
    assert [target.name for source, target, extra in bench] == ["chip.sp"]
    figures = printed(capsys)
    assert figures["code"] == 15
    assert {"gain_db", "if_settle_db", "lo_rf_isolation_db"} <= set(figures)


def test_a_sample_runs_the_short_deck_and_prints_the_rf_port_alone(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert chip_bench.main([]) == 0
    assert [target.name for source, target, extra in bench] == ["isolation.sp"]
    figures = printed(capsys)
    # -50 dBm of LO leaves the RF port for 0 dBm in, read in the isolation window
    assert figures["lo_rf_isolation_db"] == pytest.approx(50.0, abs=0.05)
    assert "gain_db" not in figures and "if_settle_db" not in figures


def test_the_lo_levels_reach_the_deck_at_their_defaults(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert chip_bench.main([]) == 0
    assert bench[0][2] == [".param lo_ghz=59", ".param lo_dbm=0", ".param rf_dbm=-30"]


def test_the_post_tones_follow_the_lo(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_chip_wave(tmp_path / "chip.dat", 0.0, 2e-9, lo_peak=10 ** ((-40 - 10) / 20), lo_hz=61e9)
    assert chip_post.main(["--start", "1e-9", "--stop", "2e-9", "--rf-dbm", "-30", "--lo-dbm", "0", "--lo-ghz", "61"]) == 0
    figures = printed(capsys)
    assert figures["lo_rf_isolation_db"] == pytest.approx(40.0, abs=0.05)
    assert "available at 62 GHz" in (tmp_path / "rf_port.s1p").read_text()


def test_a_failed_simulation_fails_the_bench(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1")

    def failing(deck, folder):
        raise MeasureError("isolation.sp: ngspice exited with 1")

    monkeypatch.setattr(chip_bench, "run_ngspice", failing)
    assert chip_bench.main([]) == 1


def test_the_rf_port_option_leaves_out_the_if_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_chip_wave(tmp_path / "chip.dat", 0.0, 2e-9, lo_peak=10 ** ((-40 - 10) / 20))
    assert chip_post.main(["--start", "1e-9", "--stop", "2e-9", "--rf-dbm", "-30", "--lo-dbm", "0", "--rf-port-only"]) == 0
    figures = printed(capsys)
    assert sorted(figures) == ["lo2_rf_dbm", "lo_rf_isolation_db"]
    assert figures["lo_rf_isolation_db"] == pytest.approx(40.0, abs=0.05)
