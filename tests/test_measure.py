import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import chip_post  # noqa: E402
import core_post  # noqa: E402
import ifbw_post  # noqa: E402
from vmix_measure import (MeasureError, bandwidth, dbm, if_power_dbm, isolation_db, read_timing, read_wrdata, reflection,  # noqa: E402
                          resolve_time, return_loss_db, tone, window_mean, write_touchstone)

CASES = ROOT / "tests" / "cases"
START, STOP = 850e-9, 855e-9


def uneven_time(start=845e-9, stop=856e-9, seed=7):
    """A simulator-like time axis: steps between 0.1 and 0.6 ps."""
    steps = np.random.default_rng(seed).uniform(0.1e-12, 0.6e-12, int((stop - start) / 0.1e-12) + 1)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_wave(path, time, columns):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.8e}" for value in (moment, *(columns[name][index] for name in names))) for index, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


# TONES OF KNOWN AMPLITUDE

def test_tone_amplitude_and_phase():
    time = uneven_time()
    wave = 0.05 * np.cos(2 * math.pi * 1e9 * (time - START) + 0.3) + 0.2
    value = tone(time, wave, 1e9, START, STOP)
    assert abs(abs(value) - 0.05) < 1e-4
    assert abs(np.angle(value) - 0.3) < 1e-3


def test_if_power_of_known_differential_tone():
    time = uneven_time()
    swing = 0.1  # 0.1 V peak differential into 100 ohm is 50 uW, -13.01 dBm
    positive = 0.6 + swing / 2 * np.sin(2 * math.pi * 1e9 * time)
    negative = 0.6 - swing / 2 * np.sin(2 * math.pi * 1e9 * time)
    assert if_power_dbm(time, positive, negative, 1e9, START, STOP) == pytest.approx(-13.0103, abs=0.01)
    # a common-mode tone carries no differential power
    assert if_power_dbm(time, positive, negative + swing * np.sin(2 * math.pi * 1e9 * time), 1e9, START, STOP) < -100


def test_neighbouring_tones_do_not_leak():
    time = uneven_time()
    rf = 0.01 * np.sin(2 * math.pi * 60e9 * time) + 0.002 * np.sin(2 * math.pi * 59e9 * time)
    assert abs(tone(time, rf, 59e9, START, STOP)) == pytest.approx(0.002, rel=5e-3)
    assert abs(tone(time, rf, 60e9, START, STOP)) == pytest.approx(0.01, rel=5e-3)


def test_isolation_sign_and_scale():
    time = uneven_time()
    leak = 0.01 * np.sin(2 * math.pi * 59e9 * time)  # 10 mV peak on 50 ohm is -30 dBm
    assert dbm(0.01, 50) == pytest.approx(-30.0, abs=1e-6)
    assert isolation_db(time, leak, 59e9, START, STOP, lo_dbm=0.0) == pytest.approx(30.0, abs=0.02)
    assert isolation_db(time, 2 * leak, 59e9, START, STOP, lo_dbm=0.0) == pytest.approx(30.0 - 6.02, abs=0.02)


def test_window_must_hold_whole_periods():
    time = uneven_time()
    with pytest.raises(MeasureError, match="whole number"):
        tone(time, np.sin(2 * math.pi * 1e9 * time), 1e9, START, START + 4.5e-9)


def test_truncated_waveform_fails():
    time = uneven_time(stop=853e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        tone(time, np.sin(2 * math.pi * 1e9 * time), 1e9, START, STOP)


# BANDWIDTH, BOTH ORDERS

def test_bandwidth_interpolates_first_crossing():
    tones = [0.25e9, 0.5e9, 1e9, 2e9, 4e9, 8e9]
    levels = [0.0, 0.0, 0.0, -1.0, -5.0, -12.0]
    expected = math.exp(math.log(2e9) + 0.5 * (math.log(4e9) - math.log(2e9)))
    assert bandwidth(tones, levels, 1e9) == pytest.approx(expected, rel=1e-9)
    assert bandwidth(tones[::-1], levels[::-1], 1e9) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_takes_the_lower_of_two_crossings_in_either_order():
    tones = [0.5e9, 1e9, 2e9, 3e9, 4e9, 5e9]
    levels = [0.0, 0.0, -4.0, -1.0, -4.0, -8.0]
    forward = bandwidth(tones, levels, 1e9)
    backward = bandwidth(tones[::-1], levels[::-1], 1e9)
    assert forward == backward
    assert 1e9 < forward < 2e9


def test_bandwidth_reference_is_the_passband_peak():
    tones = [0.25e9, 1e9, 2e9, 4e9]
    share = (-2.5 + 3.0) / (-2.5 + 9.0)
    expected = math.exp(math.log(2e9) + share * math.log(2))
    assert bandwidth(tones, [-2.0, 0.0, -2.5, -9.0], 1e9) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_without_crossing_fails():
    with pytest.raises(MeasureError, match="stays within 3 dB"):
        bandwidth([1e9, 2e9, 4e9], [0.0, -1.0, -2.0], 1e9)


# FILES AND COMMAND LINES

@pytest.mark.parametrize("case, message", [
    ("garbled_number.dat", "not a number"),
    ("short_row.dat", "columns"),
    ("missing_vector.dat", "no vector"),
    ("no_header.dat", "header"),
    ("time_backwards.dat", "backwards"),
])
def test_garbled_files_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case, ["v(ifp)", "v(ifn)", "v(rf)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "absent.dat", ["v(ifp)"])


def test_chip_post_prints_gain_and_isolation(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    differential = 0.02 * np.sin(2 * math.pi * 1e9 * time)  # -27 dBm into 100 ohm
    rf = 0.01 * np.sin(2 * math.pi * 60e9 * time) + 0.001 * np.sin(2 * math.pi * 59e9 * time)  # LO leak -50 dBm
    write_wave(tmp_path / "chip.dat", time, {"v(ifp)": 0.6 + differential / 2, "v(ifn)": 0.6 - differential / 2, "v(rf)": rf})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--start", "850e-9", "--stop", "855e-9", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["if_dbm"]) == pytest.approx(-26.99, abs=0.02)
    assert float(printed["gain_db"]) == pytest.approx(3.01, abs=0.02)
    assert float(printed["lo_rf_isolation_db"]) == pytest.approx(50.0, abs=0.05)


def test_chip_post_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "chip.dat").write_text((CASES / "garbled_number.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--start", "0", "--stop", "1e-9", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 1


def test_core_post_prints_isolation(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    rf = 0.002 * np.sin(2 * math.pi * 59e9 * time) + 0.01 * np.sin(2 * math.pi * 118e9 * time)  # -43.98 dBm at 59 GHz
    write_wave(tmp_path / "core.dat", time, {"v(rf)": rf})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_post.main(["--start", "850e-9", "--stop", "855e-9", "--lo-dbm", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lo_rf_isolation_db"]) == pytest.approx(43.98, abs=0.05)


def test_core_post_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "core.dat").write_text((CASES / "garbled_number.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_post.main(["--start", "0", "--stop", "1e-9", "--lo-dbm", "0"]) == 1


def test_ifbw_post_finds_the_knee(tmp_path, monkeypatch, capsys):
    time = uneven_time(start=846e-9, stop=855e-9)
    gains = {0.25: 1.0, 1.0: 1.0, 2.0: 0.9, 4.0: 0.5, 6.0: 0.3}
    differential = sum(0.01 * gain * np.sin(2 * math.pi * tone_ghz * 1e9 * time) for tone_ghz, gain in gains.items())
    write_wave(tmp_path / "ifbw.dat", time, {"v(ifp)": differential / 2, "v(ifn)": -differential / 2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ifbw_post.main(["--start", "851e-9", "--stop", "855e-9", "--tones-ghz", "0.25,1,2,4,6"]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("bw_ghz")]
    crossing = 20 * math.log10(0.5)  # -6.02 dB at 4 GHz, -0.92 dB at 2 GHz
    share = (-0.915 + 3.0) / (-0.915 - crossing)
    expected = math.exp(math.log(2) + share * math.log(2))
    assert float(printed[0].split(" = ")[1]) == pytest.approx(expected, rel=0.01)


# LO AT THE IF PORT AND SETTLING

def chip_wave(path, time, if_peak, lo_peak, growth=0.0):
    """Differential IF and LO tones at the IF port; growth is the IF amplitude's rise per second."""
    if_amplitude = if_peak * (1 + growth * (time - time[0]))
    differential = if_amplitude * np.sin(2 * math.pi * 1e9 * time) + lo_peak * np.sin(2 * math.pi * 59e9 * time)
    rf = 0.01 * np.sin(2 * math.pi * 60e9 * time)
    write_wave(path, time, {"v(ifp)": 0.6 + differential / 2, "v(ifn)": 0.6 - differential / 2, "v(rf)": rf})


def chip_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_lo_at_the_if_port_is_measured_apart_from_the_if(tmp_path, monkeypatch, capsys):
    # 26 mV peak differential into 100 ohm is -24.71 dBm, 20 mV is -26.99 dBm
    chip_wave(tmp_path / "chip.dat", uneven_time(), 0.02, 0.026)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--start", "850e-9", "--stop", "855e-9", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 0
    figures = chip_figures(capsys)
    assert figures["lo_if_dbm"] == pytest.approx(-24.71, abs=0.05)
    assert figures["if_dbm"] == pytest.approx(-26.99, abs=0.02)

    chip_wave(tmp_path / "chip.dat", uneven_time(), 0.02, 0.013)
    assert chip_post.main(["--start", "850e-9", "--stop", "855e-9", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 0
    assert chip_figures(capsys)["lo_if_dbm"] == pytest.approx(-24.71 - 6.02, abs=0.05)


@pytest.mark.parametrize("growth, sign", [(2e6, 1), (-2e6, -1)])
def test_settling_is_the_last_window_less_the_one_before(tmp_path, monkeypatch, capsys, growth, sign):
    # The IF amplitude moves 0.2 % a nanosecond, about 0.017 dB between 1 ns windows
    chip_wave(tmp_path / "chip.dat", uneven_time(), 0.02, 0.0, growth)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--start", "854e-9", "--stop", "855e-9", "--settle", "3", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 0
    output = capsys.readouterr().out
    assert output.count("IF power from") == 4
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}
    assert sign * figures["if_settle_db"] == pytest.approx(20 * math.log10(1 + 2e6 * 1e-9), rel=0.1)


def test_settling_windows_must_lie_in_the_waveform(tmp_path, monkeypatch):
    chip_wave(tmp_path / "chip.dat", uneven_time(), 0.02, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--start", "850e-9", "--stop", "851e-9", "--settle", "8", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 1


# TIMING FILE

def test_window_comes_from_the_timing_file(tmp_path, monkeypatch, capsys):
    timing = tmp_path / "timing.inc"
    timing.write_text(".param t_rf=845e-9\n.param t_window=850e-9\n.param t_chip_stop=851e-9\n.csparam t_rf={t_rf}\n")
    assert read_timing(timing) == {"t_rf": 845e-9, "t_window": 850e-9, "t_chip_stop": 851e-9}
    chip_wave(tmp_path / "chip.dat", uneven_time(), 0.02, 0.026)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--timing", str(timing), "--start", "t_window", "--stop", "t_chip_stop", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 0
    assert chip_figures(capsys)["if_dbm"] == pytest.approx(-26.99, abs=0.02)


def test_benches_timing_is_in_order():
    times = read_timing(ROOT / "benches" / "timing.inc")
    assert times["t_rf"] < times["t_window"] < times["t_chip_stop"] <= times["t_ifbw_stop"]
    assert times["t_fixed_rf"] < times["t_isolation"] < times["t_isolation_stop"]


def test_times_may_be_sums_of_earlier_times(tmp_path):
    timing = tmp_path / "timing.inc"
    timing.write_text(".param t_rf=1.2e-6\n.param t_window={t_rf + 8e-9}\n.param t_early={ t_window - 2e-9 }\n")
    times = read_timing(timing)
    assert times["t_window"] == pytest.approx(1.208e-6, abs=1e-15)
    assert times["t_early"] == pytest.approx(1.206e-6, abs=1e-15)


@pytest.mark.parametrize("case, message", [
    ("timing_suffix.inc", "plain number"),
    ("timing_none.inc", "no .param"),
    ("timing_undefined.inc", "not defined"),
    ("timing_product.inc", "sum"),
    ("absent.inc", "no such"),
])
def test_garbled_timing_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_timing(CASES / case)


def test_unknown_time_name_fails(tmp_path, monkeypatch):
    timing = tmp_path / "timing.inc"
    timing.write_text(".param t_window=850e-9\n")
    with pytest.raises(MeasureError, match="no time named"):
        resolve_time("t_chip_stop", read_timing(timing))
    chip_wave(tmp_path / "chip.dat", uneven_time(), 0.02, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--timing", str(timing), "--start", "t_window", "--stop", "t_chip_stop", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 1


# SUPPLY, SECOND HARMONIC AND RETURN LOSS

def port_wave(time, gamma, source_peak=0.02, frequency=60e9):
    """RF source EMF and port voltage of a 50 ohm source into a port of the given reflection."""
    phase = 2 * math.pi * frequency * (time - START)
    source = source_peak * np.cos(phase)
    port = np.real(source_peak / 2 * (1 + gamma) * np.exp(1j * phase))
    return source, port


def test_window_mean_weights_uneven_steps():
    time = uneven_time()
    level = np.where(time < 852e-9, -0.010, -0.030)
    assert window_mean(time, level, START, STOP) == pytest.approx((2 * -0.010 + 3 * -0.030) / 5, rel=1e-3)
    with pytest.raises(MeasureError, match="does not cover"):
        window_mean(time, level, START, 860e-9)


@pytest.mark.parametrize("gamma", [0.5, -0.5, 0.3j, 0.1 - 0.2j])
def test_reflection_of_a_known_port(gamma):
    time = uneven_time()
    source, port = port_wave(time, gamma)
    measured = reflection(time, port, source, 60e9, START, STOP)
    assert abs(measured - gamma) < 2e-3
    assert return_loss_db(measured) == pytest.approx(-20 * math.log10(abs(gamma)), abs=0.05)


def test_matched_port_has_no_reflection_and_open_port_reflects_fully():
    time = uneven_time()
    source, port = port_wave(time, 0.0)
    assert abs(reflection(time, port, source, 60e9, START, STOP)) < 1e-3
    assert reflection(time, source, source, 60e9, START, STOP) == pytest.approx(1.0, abs=1e-3)


def test_touchstone_is_read_back(tmp_path):
    import skrf

    write_touchstone(tmp_path / "port.s1p", [61e9, 60e9], [0.1 + 0.2j, -0.3 + 0j], comments=["made by a test"])
    network = skrf.Network(str(tmp_path / "port.s1p"))
    assert list(network.f) == [60e9, 61e9]
    assert network.s[0, 0, 0] == pytest.approx(-0.3 + 0j)
    assert network.s[1, 0, 0] == pytest.approx(0.1 + 0.2j)


def test_chip_post_prints_supply_harmonic_and_return_loss(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    differential = 0.02 * np.sin(2 * math.pi * 1e9 * time)
    source, port = port_wave(time, 0.25)  # 12.04 dB of return loss
    rf = port + 0.002 * np.sin(2 * math.pi * 118e9 * time)  # 2 mV peak on 50 ohm is -43.98 dBm
    supply = -0.016 + 0.004 * np.sin(2 * math.pi * 59e9 * time)
    write_wave(tmp_path / "chip.dat", time, {"v(ifp)": 0.6 + differential / 2, "v(ifn)": 0.6 - differential / 2,
                                             "v(rf)": rf, "v(rfsource)": source, "i(vdd)": supply})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--start", "850e-9", "--stop", "855e-9", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 0
    figures = chip_figures(capsys)
    # Linear interpolation between steps of up to 0.6 ps loses about 0.07 dB at 118 GHz
    assert figures["lo2_rf_dbm"] == pytest.approx(-43.98, abs=0.12)
    assert figures["supply_ma"] == pytest.approx(16.0, abs=0.01)
    assert figures["rf_return_loss_db"] == pytest.approx(12.04, abs=0.05)
    assert figures["if_dbm"] == pytest.approx(-26.99, abs=0.02)
    assert (tmp_path / "rf_port.s1p").read_text().count("# GHz S RI R 50") == 1


def test_chip_post_harmonic_scales_with_its_tone(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    differential = 0.02 * np.sin(2 * math.pi * 1e9 * time)
    for peak, expected in ((0.002, -43.98), (0.004, -43.98 + 6.02)):
        rf = 0.01 * np.sin(2 * math.pi * 60e9 * time) + peak * np.cos(2 * math.pi * 118e9 * time)
        write_wave(tmp_path / "chip.dat", time, {"v(ifp)": 0.6 + differential / 2, "v(ifn)": 0.6 - differential / 2, "v(rf)": rf})
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert chip_post.main(["--start", "850e-9", "--stop", "855e-9", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 0
        figures = chip_figures(capsys)
        assert figures["lo2_rf_dbm"] == pytest.approx(expected, abs=0.12)
        assert "supply_ma" not in figures and "rf_return_loss_db" not in figures


def test_chip_post_fails_on_garbled_supply(tmp_path, monkeypatch):
    time = uneven_time()
    write_wave(tmp_path / "chip.dat", time, {"v(ifp)": np.sin(2 * math.pi * 1e9 * time), "v(ifn)": 0 * time, "v(rf)": 0 * time, "i(vdd)": 0 * time})
    lines = (tmp_path / "chip.dat").read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " 1.6e-0x"
    (tmp_path / "chip.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chip_post.main(["--start", "850e-9", "--stop", "855e-9", "--rf-dbm", "-30", "--lo-dbm", "0"]) == 1


def test_ifbw_post_prints_each_tone_gain_and_writes_reflection(tmp_path, monkeypatch, capsys):
    time = uneven_time(start=846e-9, stop=855e-9)
    differential = 0.01 * np.sin(2 * math.pi * 1e9 * time) + 0.005 * np.sin(2 * math.pi * 2e9 * time)
    source_60, port_60 = port_wave(time, 0.2, frequency=60e9)
    source_61, port_61 = port_wave(time, -0.4j, frequency=61e9)
    write_wave(tmp_path / "ifbw.dat", time, {"v(ifp)": differential / 2, "v(ifn)": -differential / 2,
                                             "v(rf)": port_60 + port_61, "v(rfsource)": source_60 + source_61})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ifbw_post.main(["--start", "851e-9", "--stop", "855e-9", "--tones-ghz", "1,2,3", "--reference-ghz", "1",
                           "--rf-dbm", "-40", "--touchstone", "port.s1p"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("IF tone")]
    # 10 mV peak differential into 100 ohm is -33.01 dBm, so 6.99 dB above -40 dBm
    assert lines[0].endswith("gain 6.990 dB")
    assert lines[1].endswith("gain 0.969 dB")
    rows = [line.split() for line in (tmp_path / "port.s1p").read_text().splitlines() if line[0].isdigit()]
    assert [row[0] for row in rows] == ["60", "61", "62"]
    assert complex(float(rows[0][1]), float(rows[0][2])) == pytest.approx(0.2, abs=2e-3)
    assert complex(float(rows[1][1]), float(rows[1][2])) == pytest.approx(-0.4j, abs=2e-3)


def test_ifbw_post_reads_tones_below_the_lo(tmp_path, monkeypatch, capsys):
    time = uneven_time(start=846e-9, stop=855e-9)
    differential = 0.01 * np.sin(2 * math.pi * 1e9 * time) + 0.005 * np.sin(2 * math.pi * 2e9 * time)
    source_high, port_high = port_wave(time, 0.1, frequency=60e9)
    source_low, port_low = port_wave(time, 0.5j, frequency=57.5e9)
    write_wave(tmp_path / "ifbw.dat", time, {"v(ifp)": differential / 2, "v(ifn)": -differential / 2,
                                             "v(rf)": port_high + port_low, "v(rfsource)": source_high + source_low})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ifbw_post.main(["--start", "851e-9", "--stop", "855e-9", "--tones-ghz", "1,2", "--lower-ghz", "1.5",
                           "--touchstone", "port.s1p"]) == 0
    rows = [line.split() for line in (tmp_path / "port.s1p").read_text().splitlines() if line[0].isdigit()]
    assert [row[0] for row in rows] == ["57.5", "60", "61"]
    assert complex(float(rows[0][1]), float(rows[0][2])) == pytest.approx(0.5j, abs=2e-3)
    assert complex(float(rows[1][1]), float(rows[1][2])) == pytest.approx(0.1, abs=2e-3)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("RF tone")]
    # |gamma| of 0.5 and 0.1 are 6.02 and 20.00 dB of return loss
    assert lines[:2] == ["RF tone at 57.5 GHz: return loss 6.02 dB", "RF tone at 60 GHz: return loss 20.00 dB"]


def test_ifbw_post_prints_the_worst_return_loss_in_the_band(tmp_path, monkeypatch, capsys):
    time = uneven_time(start=846e-9, stop=855e-9)
    differential = 0.01 * np.sin(2 * math.pi * 1e9 * time) + 0.005 * np.sin(2 * math.pi * 2e9 * time)
    waves = [port_wave(time, gamma, frequency=carrier) for gamma, carrier in ((0.5j, 57.5e9), (0.1, 60e9), (0.9, 61e9))]
    write_wave(tmp_path / "ifbw.dat", time, {"v(ifp)": differential / 2, "v(ifn)": -differential / 2,
                                             "v(rf)": sum(wave[1] for wave in waves),
                                             "v(rfsource)": sum(wave[0] for wave in waves)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["--start", "851e-9", "--stop", "855e-9", "--tones-ghz", "1,2", "--lower-ghz", "1.5", "--touchstone", "port.s1p"]
    # 61 GHz lies outside the band, so the worst in it is 57.5 GHz's 6.02 dB
    assert ifbw_post.main(arguments + ["--band-ghz", "57,60.5"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["rf_return_loss_band_db"]) == pytest.approx(6.02, abs=0.02)
    # a band with one tone in it fails
    assert ifbw_post.main(arguments + ["--band-ghz", "59,60.5"]) == 1


def test_ifbw_post_refuses_a_lower_tone_on_a_used_if(tmp_path, monkeypatch):
    time = uneven_time(start=846e-9, stop=855e-9)
    differential = 0.01 * np.sin(2 * math.pi * 1e9 * time)
    source, port = port_wave(time, 0.1, frequency=60e9)
    write_wave(tmp_path / "ifbw.dat", time, {"v(ifp)": differential / 2, "v(ifn)": -differential / 2, "v(rf)": port, "v(rfsource)": source})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ifbw_post.main(["--start", "851e-9", "--stop", "855e-9", "--tones-ghz", "1,2", "--lower-ghz", "1",
                           "--touchstone", "port.s1p"]) == 1
    assert not (tmp_path / "port.s1p").exists()


def test_ifbw_post_reflection_needs_the_source(tmp_path, monkeypatch):
    time = uneven_time(start=846e-9, stop=855e-9)
    differential = 0.01 * np.sin(2 * math.pi * 1e9 * time) + 0.002 * np.sin(2 * math.pi * 3e9 * time)
    write_wave(tmp_path / "ifbw.dat", time, {"v(ifp)": differential / 2, "v(ifn)": -differential / 2, "v(rf)": 0 * time})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ifbw_post.main(["--start", "851e-9", "--stop", "855e-9", "--tones-ghz", "1,3", "--touchstone", "port.s1p"]) == 1
    assert not (tmp_path / "port.s1p").exists()
