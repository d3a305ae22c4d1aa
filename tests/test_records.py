import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import records  # noqa: E402
from records import RecordError, read_figures  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def signoff_out(tmp_path, bench, runs, extracted=True):
    """A signoff sim output folder: run folder name to (run.log text, post.log text)."""
    (tmp_path / "netlists").mkdir(parents=True, exist_ok=True)
    (tmp_path / "netlists" / ("vmix_core.spice" if extracted else "vmix_core.schematic.spice")).write_text("* core\n")
    for name, (run_log, post_log) in runs.items():
        folder = tmp_path / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log)
        if post_log is not None:
            (folder / "post.log").write_text(post_log)
    return tmp_path


def record_rows(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by make ")
    return list(csv.DictReader(lines[1:]))


def test_figures_are_read_as_signoff_prints_them():
    lines = ["supply_current      =  -1.613400e-02 from=  1.2e-06 to=  1.209e-06", "code = 12", "IF power from 1208.000 ns: -28.4 dBm",
             "strobe 1 at 391 ns: code 16, replica minus reference 3 mV, answer 1", "code = 13", "gain_db = 1.5771"]
    assert read_figures(lines) == {"supply_current": -1.6134e-2, "code": 13.0, "gain_db": 1.5771}


def gaincode_runs(gains, codes=(0, 31), drop=None):
    runs = {}
    for corner in CORNERS:
        for code in codes:
            if (corner, code) == drop:
                continue
            series = "".join(f"IF power from {1204 + k}.000 ns: {-28.7 + 0.01 * k + (0.2 if k == 4 else 0):.4f} dBm\n" for k in range(5))
            runs[f"{corner}_code_{code}.0"] = (f"code = {code}\nvg_v = 0.6\nvg_drift_mv = 0\n",
                                              series + f"gain_db = {gains[corner] + 0.1 * code}\nif_settle_db = 0.2\n")
    return runs


def test_gain_code_record(tmp_path):
    out = signoff_out(tmp_path / "out", "gaincode", gaincode_runs({"tt": 1.5, "slow_cold": 1.8, "fast_hot": 0.7}))
    target = tmp_path / "gain_code.csv"
    assert records.main(["gain-code", str(out), "--codes", "0,31", "--target", "record-gain-code", "--output", str(target)]) == 0
    rows = record_rows(target)
    assert "make record-gain-code" in target.read_text().splitlines()[0]
    assert "extracted vmix_core" in target.read_text().splitlines()[0]
    assert [(row["corner"], row["code"]) for row in rows] == [(corner, code) for corner in CORNERS for code in ("0", "31")]
    assert float(rows[1]["gain_db"]) == pytest.approx(1.5 + 3.1)
    assert float(rows[4]["gain_db"]) == pytest.approx(0.7)
    assert float(rows[0]["trend_before_window_db"]) == pytest.approx(0.01, abs=1e-6)


def test_gain_code_record_with_a_run_missing_fails(tmp_path):
    out = signoff_out(tmp_path / "out", "gaincode", gaincode_runs({"tt": 1.5, "slow_cold": 1.8, "fast_hot": 0.7}, drop=("slow_cold", 31)))
    target = tmp_path / "gain_code.csv"
    assert records.main(["gain-code", str(out), "--codes", "0,31", "--target", "record-gain-code", "--output", str(target)]) == 1
    assert not target.exists()


def test_gain_code_record_checks_the_forced_code(tmp_path):
    runs = gaincode_runs({"tt": 1.5, "slow_cold": 1.8, "fast_hot": 0.7})
    run_log, post_log = runs["fast_hot_code_31.0"]
    runs["fast_hot_code_31.0"] = (run_log.replace("code = 31", "code = 30"), post_log)
    out = signoff_out(tmp_path / "out", "gaincode", runs)
    with pytest.raises(RecordError, match="put code 30"):
        records.gain_code(out, [0, 31])


def chip_runs(corners=CORNERS):
    runs = {}
    for index, corner in enumerate(corners):
        runs[corner] = (f"code = {10 + index}\npower_mw = {19 + index}\n",
                        f"gain_db = {1.5 - index}\nlo_rf_isolation_db = 50\nlo_if_dbm = -42\nlo2_rf_dbm = -24\n"
                        f"supply_ma = {16 + index}\nrf_return_loss_db = 3.2\n")
    runs["tt_sample_1"] = ("code = 99\n", "gain_db = 9\n")
    return runs


def test_chip_record_and_touchstone(tmp_path):
    out = signoff_out(tmp_path / "out", "chip", chip_runs())
    for corner in CORNERS:
        (out / "spec" / "chip" / corner / "rf_port.s1p").write_text("! from a test\n# GHz S RI R 50\n60 -0.3 -0.6\n")
    target = tmp_path / "records" / "chip_figures.csv"
    target.parent.mkdir()
    assert records.main(["chip", str(out), "--target", "record-chip", "--output", str(target), "--touchstone", "port_{corner}.s1p"]) == 0
    rows = record_rows(target)
    assert [row["code"] for row in rows] == ["10", "11", "12"]
    assert [float(row["supply_ma"]) for row in rows] == [16, 17, 18]
    touchstone = (target.parent / "port_slow_cold.s1p").read_text().splitlines()
    assert touchstone[0].startswith("! written by make record-chip") and touchstone[-1] == "60 -0.3 -0.6"


def test_chip_record_from_a_command_bench(tmp_path):
    out = signoff_out(tmp_path / "out", "chip", chip_runs())
    for corner in CORNERS:
        folder = out / "spec" / "chip" / corner
        (folder / "command.log").write_text((folder / "run.log").read_text() + "\n" + (folder / "post.log").read_text())
        (folder / "run.log").unlink()
        (folder / "post.log").unlink()
    target = tmp_path / "chip.csv"
    assert records.main(["chip", str(out), "--target", "record-chip", "--output", str(target)]) == 0
    rows = record_rows(target)
    assert [row["corner"] for row in rows] == list(CORNERS)
    assert [float(row["code"]) for row in rows] == [10, 11, 12]
    assert [float(row["gain_db"]) for row in rows] == [1.5, 0.5, -0.5]


def test_chip_record_without_a_figure_fails(tmp_path):
    runs = chip_runs()
    runs["fast_hot"] = (runs["fast_hot"][0], runs["fast_hot"][1].replace("lo2_rf_dbm = -24\n", ""))
    out = signoff_out(tmp_path / "out", "chip", runs)
    with pytest.raises(RecordError, match="lo2_rf_dbm not printed"):
        records.chip(out)


def test_chip_record_without_a_corner_fails(tmp_path):
    out = signoff_out(tmp_path / "out", "chip", chip_runs(("tt", "fast_hot")))
    with pytest.raises(RecordError, match="no run at slow_cold"):
        records.chip(out)


def test_trim_record_keeps_every_sample(tmp_path):
    runs = {f"{corner}_sample_{sample}": (f"code = {sample}\nreplica_error_pct = {sample - 5.5}\nrange_err = {int(sample == 2)}\nwrong_decisions_10mv = 0\n", None)
            for corner in CORNERS for sample in (1, 2)}
    out = signoff_out(tmp_path / "out", "trim", runs)
    header, rows = records.trim(out, 2)
    assert header == ["corner", "sample", "code", "replica_error_pct", "range_err", "wrong_decisions_10mv"]
    assert rows[0] == ["tt", 1, 1.0, -4.5, 0.0, 0.0]
    assert rows[-1] == ["fast_hot", 2, 2.0, -3.5, 1.0, 0.0]
    with pytest.raises(RecordError, match="sample 3"):
        records.trim(out, 3)


def test_dac_transfer_needs_all_32_codes(tmp_path):
    lines = "".join(f"DAC code {code}: vg {0.55 + 0.007 * code:e} V, replica gate {0.72 + 0.007 * code:e} V, replica {900 - 10 * code:e} ohm at {199 + 0.01 * code:e} uA\n"
                    for code in range(32))
    out = signoff_out(tmp_path / "out", "dactransfer", {corner: (lines, None) for corner in CORNERS})
    header, rows = records.dac_transfer(out)
    assert len(rows) == 96
    assert rows[31][0] == "tt"
    assert rows[31][1:] == pytest.approx([31, 0.767, 0.937, 590.0, 199.31])
    short = signoff_out(tmp_path / "short", "dactransfer", {corner: (lines.replace("DAC code 17:", "DAC code x:"), None) for corner in CORNERS})
    with pytest.raises(RecordError, match="not 0 to 31"):
        records.dac_transfer(short)


def test_if_response_record(tmp_path):
    post = "IF tone at 0.5 GHz: -38.100 dBm, gain 1.900 dB\nIF tone at 4 GHz: -42.000 dBm, gain -2.000 dB\nbw_ghz = 3.1\n"
    out = signoff_out(tmp_path / "out", "ifbw", {corner: ("done = 1\n", post) for corner in CORNERS})
    header, rows = records.if_response(out)
    assert rows[:2] == [["tt", 0.5, -38.1, 1.9, 3.1], ["tt", 4.0, -42.0, -2.0, 3.1]]
    bare = signoff_out(tmp_path / "bare", "ifbw", {corner: ("done = 1\n", "IF tone at 0.5 GHz: -38.100 dBm\nbw_ghz = 3.1\n") for corner in CORNERS})
    with pytest.raises(RecordError, match="tones with their gain"):
        records.if_response(bare)


def test_run_without_netlist_fails(tmp_path):
    out = signoff_out(tmp_path / "out", "chip", chip_runs())
    (out / "netlists" / "vmix_core.spice").unlink()
    assert records.main(["chip", str(out), "--target", "record-chip", "--output", str(tmp_path / "chip.csv")]) == 1


def settling_runs(levels, nodes=None):
    """One tt run whose nanosecond n prints IF power levels[n] and node averages with VG = 0.6 + n mV."""
    nodes = range(len(levels)) if nodes is None else nodes
    series = "".join(f"IF power from {5 + index:.3f} ns: {level} dBm\n" for index, level in enumerate(levels))
    lines = "".join(f"settling {index} ns: vg {0.6 + 1e-3 * index:g} V, drains -0.039 V, bases 0.86 V, bias 0.88 V, "
                    f"baseref 0.86 V, q1 4.7 mA\n" for index in nodes)
    return {"tt": (lines, series)}


def test_settling_record_measures_from_the_last_window(tmp_path):
    out = signoff_out(tmp_path, "settling", settling_runs([-31.0, -29.0, -28.6, -28.5]))
    assert records.main(["settling", str(out), "--target", "record-settling", "--output", str(tmp_path / "settling.csv")]) == 0
    rows = record_rows(tmp_path / "settling.csv")
    assert [row["ns_after_lo"] for row in rows] == ["0", "1", "2", "3"]
    assert [float(row["from_final_db"]) for row in rows] == pytest.approx([-2.5, -0.5, -0.1, 0.0])
    assert float(rows[2]["vg_v"]) == pytest.approx(0.602)


def test_settling_record_with_a_missing_nanosecond_fails(tmp_path):
    out = signoff_out(tmp_path, "settling", settling_runs([-31.0, -29.0, -28.6, -28.5], nodes=[0, 1, 3]))
    with pytest.raises(RecordError, match="nanoseconds"):
        records.settling(out)


def test_settling_record_with_a_garbled_line_fails(tmp_path):
    out = signoff_out(tmp_path, "settling", {"tt": ("settling 0 ns: vg nonsense\n", "IF power from 5.000 ns: -28.5 dBm\n")})
    with pytest.raises(RecordError):
        records.settling(out)


def test_settling_record_with_a_word_for_a_number_fails(tmp_path):
    lines = "settling 0 ns: vg nan V, drains -0.039 V, bases 0.86 V, bias 0.88 V, baseref 0.86 V, q1 4.7 mA\n"
    out = signoff_out(tmp_path, "settling", {"tt": (lines, "IF power from 5.000 ns: -28.5 dBm\n")})
    with pytest.raises(RecordError):
        records.settling(out)


def trim_iref_runs(currents):
    runs = {}
    for index, current in enumerate(currents):
        text = f"code = {10 + index}\nreplica_error_pct = {3.0 - 3.0 * index}\nreplica_current_ua = {4 * current}\nreference_drop_mv = 118.4\nrange_err = 0\n"
        runs[f"tt_iref_{current:g}"] = (text, None)
    return runs


def test_trim_iref_record_keeps_each_current(tmp_path):
    out = signoff_out(tmp_path, "trim", trim_iref_runs([47.5, 50, 52.5]))
    assert records.main(["trim-iref", str(out), "--target", "record-trim-iref", "--output", str(tmp_path / "trim_iref.csv")]) == 0
    rows = record_rows(tmp_path / "trim_iref.csv")
    assert [float(row["iref_ua"]) for row in rows] == [47.5, 50, 52.5]
    assert [float(row["replica_error_pct"]) for row in rows] == [3.0, 0.0, -3.0]
    assert float(rows[2]["replica_current_ua"]) == 210


def test_trim_iref_record_without_a_current_fails(tmp_path):
    out = signoff_out(tmp_path, "trim", trim_iref_runs([47.5, 50]))
    with pytest.raises(RecordError, match="52.5"):
        records.trim_iref(out, [47.5, 50, 52.5])


def lo_power_runs(levels, corners=("tt", "fast_hot")):
    """Runs whose gate crest rises 0.1 V and Q1's VCE 0.05 V for every 3 dB of LO."""
    runs = {}
    for corner in corners:
        for level in levels:
            step = level / 3
            figures = {"code": 15, "gain_db": 1.5 + 0.1 * step, "if_settle_db": 0.001, "vg_v": 0.6, "lop_peak_v": 0.8 + 0.1 * step,
                       "lon_peak_v": 0.79 + 0.1 * step, "lop_crest_v": 1.4 + 0.1 * step, "lon_crest_v": 1.39 + 0.1 * step,
                       "gate_max_v": 1.41 + 0.1 * step, "q1_vce_peak": 1.2 + 0.05 * step, "q1_vcb_min": -0.1, "power_mw": 19,
                       "lo_if_dbm": -55, "lo_rf_isolation_db": 50}
            text = "".join(f"{name} = {value}\n" for name, value in figures.items())
            runs[f"{corner}_lo_dbm_{level:.1f}"] = (text, None)
    return runs


def test_lo_power_record_and_its_absolute_maximum(tmp_path, capsys):
    out = signoff_out(tmp_path / "out", "lopower", lo_power_runs((-6, -3, 0, 3, 6)))
    target = tmp_path / "lo_power.csv"
    assert records.main(["lo-power", str(out), "--lo-dbm=-6,-3,0,3,6", "--corners", "tt,fast_hot",
                         "--target", "record-lo-power", "--output", str(target)]) == 0
    rows = record_rows(target)
    assert [(row["corner"], float(row["lo_dbm"])) for row in rows] == [(corner, level) for corner in ("tt", "fast_hot")
                                                                      for level in (-6, -3, 0, 3, 6)]
    # The gate crest reaches 1.65 V at +7.5 dBm, after Q1's VCE reaches 1.4 V at +12 dBm: beyond the sweep at both
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["tt: neither limit reached up to 6 dBm", "fast_hot: neither limit reached up to 6 dBm"]


def test_lo_power_maximum_is_the_first_limit_reached(tmp_path, capsys):
    out = signoff_out(tmp_path / "out", "lopower", lo_power_runs((-6, 0, 6, 9), corners=("tt",)))
    assert records.main(["lo-power", str(out), "--lo-dbm=-6,0,6,9", "--corners", "tt",
                         "--target", "record-lo-power", "--output", str(tmp_path / "lo_power.csv")]) == 0
    assert capsys.readouterr().out.splitlines() == ["tt: LO absolute maximum 7.50 dBm, set by the gate crest 1.65 V"]


def test_lo_frequency_record_needs_every_point(tmp_path):
    runs = {f"tt_lo_ghz_{frequency}": ("".join(f"{name} = 1\n" for name in records.LO_FIGURES), None) for frequency in (55, 57)}
    out = signoff_out(tmp_path / "out", "lofrequency", runs)
    arguments = ["lo-frequency", str(out), "--corners", "tt", "--target", "record-lo-frequency", "--output", str(tmp_path / "f.csv")]
    assert records.main([*arguments, "--lo-ghz", "55,57"]) == 0
    assert records.main([*arguments, "--lo-ghz", "55,57,59"]) == 1
