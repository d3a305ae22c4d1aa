import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
import datasheet_table  # noqa: E402
from datasheet_plots import PlotError, input_compression, read_record  # noqa: E402

RUN = ROOT / "tests" / "cases" / "signoff_run"
CONFIG = "tests/cases/signoff_run/downmixer.toml"
SHEET = "# Datasheet\n\nText before.\n\n<!-- signoff table begin -->\nold table\n<!-- signoff table end -->\n\nText after.\n"


# SIGNOFF TABLE

def run_copy(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def write_table(tmp_path, monkeypatch, spec, sheet=SHEET):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "datasheet.md"
    path.write_text(sheet)
    status = datasheet_table.main([str(spec), "--run", "the test run", "--config", CONFIG, "--datasheet", str(path)])
    return status, path.read_text()


def table_rows(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines() if line.startswith("| ")}


def test_table_has_every_row_at_each_corner(tmp_path, monkeypatch):
    status, text = write_table(tmp_path, monkeypatch, RUN / "spec")
    assert status == 0
    assert text.startswith("# Datasheet\n\nText before.") and text.endswith("Text after.\n")
    assert "old table" not in text
    assert "from the test run." in text
    rows = table_rows(text)
    assert rows["Row"][3:5] == ["tt", "slow_cold"]
    assert rows["conversion_gain"][3:5] == ["1.25", "-3.5"]
    assert rows["replica_error"][3:5] == ["-2 to 3.25 (2 samples)", "7 to 14.5 (2 samples)"]
    assert rows["q1_vce_peak"][3:6] == ["1.45", "1.2", "missed"]


def test_table_names_bench_and_netlist(tmp_path, monkeypatch):
    rows = table_rows(write_table(tmp_path, monkeypatch, RUN / "spec")[1])
    assert rows["conversion_gain"][-1] == "chip, extracted core"
    assert rows["input_compression"][-1] == "model, Verilog-A model"
    assert rows["input_compression"][-2] == "not measured"
    assert rows["ctrl_bench_failures"][-1] == "ctrl, logic"
    assert rows["gain_spread_db (goal)"][3] == "4.75" and rows["gain_spread_db (goal)"][-2] == "fail"


def test_schematic_run_is_labelled_so(tmp_path, monkeypatch):
    copy = run_copy(tmp_path)
    (copy / "netlists" / "vmix_core.spice").rename(copy / "netlists" / "vmix_core.schematic.spice")
    rows = table_rows(write_table(tmp_path, monkeypatch, copy / "spec")[1])
    assert rows["conversion_gain"][-1] == "chip, schematic"
    (copy / "netlists" / "vmix_core.schematic.spice").unlink()
    assert write_table(tmp_path, monkeypatch, copy / "spec")[0] == 1


@pytest.mark.parametrize("damage", ["garbled value", "unknown row", "short table", "missing values"])
def test_damaged_run_fails(tmp_path, monkeypatch, damage):
    copy = run_copy(tmp_path)
    values, table = copy / "spec" / "values.csv", copy / "spec" / "table.md"
    if damage == "garbled value":
        values.write_text(values.read_text().replace("1.25", "1.2.5"))
    elif damage == "unknown row":
        values.write_text(values.read_text() + "gain_of_another_run,tt,3,dB,schematic\n")
    elif damage == "short table":
        table.write_text("".join(table.read_text().splitlines(keepends=True)[:-1]))
    else:
        values.unlink()
    status, text = write_table(tmp_path, monkeypatch, copy / "spec")
    assert status == 1
    assert "old table" in text


@pytest.mark.parametrize("sheet", ["# Datasheet\n", SHEET.replace("<!-- signoff table end -->", ""), SHEET + SHEET])
def test_markers_must_be_there_once(tmp_path, monkeypatch, sheet):
    status, text = write_table(tmp_path, monkeypatch, RUN / "spec", sheet)
    assert status == 1
    assert text == sheet


# COMPRESSION POINT

def limiter_curve(icp1, gain=2.0, step=1.0):
    """IF power of a chain whose gain falls as 1 / (1 + (p / p0)), which is 1 dB down at p = p0 (10^0.1 - 1)."""
    rf = np.arange(-40.0, icp1 + 8.0, step)
    p0 = 10 ** (icp1 / 10) / (10 ** 0.1 - 1)
    return rf, rf + gain - 10 * np.log10(1 + 10 ** (rf / 10) / p0)


@pytest.mark.parametrize("icp1", [-6.0, -12.5])
def test_compression_point_of_a_known_curve(icp1):
    rf, level = limiter_curve(icp1, step=0.25)
    assert input_compression(rf, level) == pytest.approx(icp1, abs=0.05)
    assert input_compression(rf[::-1], level[::-1]) == pytest.approx(icp1, abs=0.05)


def test_compression_point_follows_the_curve_not_the_order():
    rf, level = limiter_curve(-6.0)
    order = np.random.default_rng(3).permutation(len(rf))
    assert input_compression(rf[order], level[order]) == pytest.approx(input_compression(rf, level), abs=1e-12)


def test_linear_curve_has_no_compression_point():
    rf = np.arange(-40.0, 0.0, 2.0)
    with pytest.raises(PlotError, match="within 1 dB"):
        input_compression(rf, rf + 1.5)


# RECORDS AND PICTURES

def write_compression(path, icp1s):
    lines = ["# made up for a test", "corner,rf_dbm,if_dbm"]
    for corner, icp1 in icp1s.items():
        rf, level = limiter_curve(icp1)
        lines += [f"{corner},{x:.3f},{y:.4f}" for x, y in zip(rf, level)]
    path.write_text("\n".join(lines) + "\n")


def test_compression_plot_from_a_record(tmp_path):
    write_compression(tmp_path / "compression.csv", {"tt": -6.0, "slow_cold": -5.0, "fast_hot": -7.0})
    assert datasheet_plots.main(["compression", "--records", str(tmp_path), "--output", str(tmp_path)]) == 0
    picture = tmp_path / "if_power_vs_rf_power.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 60_000


@pytest.mark.parametrize("text, message", [
    ("# no rows\ncorner,rf_dbm,if_dbm\n", "no rows"),
    ("corner,rf_dbm\ntt,-30\n", "needs columns"),
    ("corner,rf_dbm,if_dbm\ntt,-30,-2x8\n", "not a number"),
    ("corner,rf_dbm,if_dbm\ntt,-30,\n", "has no if_dbm"),
    ("corner,rf_dbm,if_dbm\ntt,-30,nan\n", "not finite"),
])
def test_garbled_record_fails(tmp_path, text, message):
    (tmp_path / "compression.csv").write_text(text)
    with pytest.raises(PlotError, match=message):
        read_record(tmp_path / "compression.csv", ["corner", "rf_dbm", "if_dbm"])


def test_missing_record_fails_but_others_are_drawn(tmp_path, capsys):
    lines = ["# made up for a test", "corner,code,vg_v,replica_gate_v"]
    lines += [f"tt,{code},{0.55 + 0.007 * code:.4f},{0.72 + 0.007 * code:.4f}" for code in range(32)]
    (tmp_path / "dac_transfer.csv").write_text("\n".join(lines) + "\n")
    assert datasheet_plots.main(["--records", str(tmp_path), "--output", str(tmp_path)]) == 1
    assert (tmp_path / "dac_transfer.png").is_file()
    assert not (tmp_path / "if_power_vs_rf_power.png").exists()
    assert "compression.csv: no such record" in capsys.readouterr().err


def test_repeated_point_fails(tmp_path):
    (tmp_path / "compression.csv").write_text("corner,rf_dbm,if_dbm\ntt,-30,-28\ntt,-30,-27\ntt,-20,-18\n")
    assert datasheet_plots.main(["compression", "--records", str(tmp_path), "--output", str(tmp_path)]) == 1


def test_return_loss_of_a_touchstone_record(tmp_path):
    from datasheet_plots import read_touchstone

    (tmp_path / "port.s1p").write_text("! made up for a test\n# GHz S RI R 50\n60 0.5 0\n61 0 -0.25\n")
    frequency, loss = read_touchstone(tmp_path / "port.s1p")
    assert list(frequency) == [60, 61]
    assert loss == pytest.approx([6.021, 12.041], abs=0.01)
    (tmp_path / "port.s1p").write_text("# GHz S RI R 50\n60 0.5\n")
    with pytest.raises(PlotError):
        read_touchstone(tmp_path / "port.s1p")
    with pytest.raises(PlotError, match="no such record"):
        read_touchstone(tmp_path / "absent.s1p")


# SETTLING

def test_settling_time_of_a_known_exponential():
    from datasheet_plots import settling_time

    time = np.arange(0.0, 30.0, 0.1)
    error = -2.0 * np.exp(-time / 1.5)
    expected = 1.5 * np.log(2.0 / 0.1)
    assert settling_time(time, error, 0.1) == pytest.approx(expected, abs=0.01)
    assert settling_time(time[::-1], error[::-1], 0.1) == pytest.approx(expected, abs=0.01)
    assert settling_time(time, -error, 0.1) == pytest.approx(expected, abs=0.01)


def test_settling_time_takes_the_last_crossing():
    from datasheet_plots import settling_time

    time = [0, 1, 2, 3, 4, 5]
    error = [-1.0, -0.05, 0.3, 0.05, 0.0, 0.0]
    assert settling_time(time, error, 0.1) == pytest.approx(2 + 0.2 / 0.25)


def test_curve_that_never_settles_fails():
    from datasheet_plots import settling_time

    with pytest.raises(PlotError, match="still beyond"):
        settling_time([0, 1, 2], [-1.0, -0.5, -0.2], 0.1)


def test_settling_plot_from_a_record(tmp_path):
    lines = ["# made up for a test", "corner,ns_after_lo,from_final_db"]
    lines += [f"tt,{time},{-2 * np.exp(-time / 1.5):.4f}" for time in range(40)]
    (tmp_path / "settling.csv").write_text("\n".join(lines) + "\n")
    assert datasheet_plots.main(["settling", "--records", str(tmp_path), "--output", str(tmp_path)]) == 0
    assert (tmp_path / "if_settling.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lo_plots_from_their_records(tmp_path):
    lines = ["# made up for a test", "corner,lo_ghz,gain_db"]
    lines += [f"{corner},{frequency},{1.7 - 0.1 * (frequency - 55)}" for corner in ("tt", "fast_hot") for frequency in range(55, 66, 2)]
    (tmp_path / "lo_frequency.csv").write_text("\n".join(lines) + "\n")
    lines = ["# made up for a test", "corner,lo_dbm,gain_db,lop_crest_v,lon_crest_v,q1_vce_peak"]
    lines += [f"tt,{level},{2 + 0.1 * level},{1.3 + 0.1 * level},{1.31 + 0.1 * level},{1.2 + 0.01 * level}" for level in (-6, -3, 0, 3, 6)]
    (tmp_path / "lo_power.csv").write_text("\n".join(lines) + "\n")
    assert datasheet_plots.main(["lo-frequency", "lo-power", "--records", str(tmp_path), "--output", str(tmp_path)]) == 0
    for name in ("gain_vs_lo_frequency.png", "gain_vs_lo_power.png", "lo_limits_vs_lo_power.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
