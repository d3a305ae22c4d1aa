import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
from vmix_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The fundamental of tanh(x) falls 1 dB below its small-signal value at an input peak of 0.71270
# (quadrature of tanh(a cos t) cos t and a root search, to 1e-12).
TANH_ICP1 = 0.71270


def tanh_curve(gain, limit, amplitudes):
    return model_fit.fundamental(lambda x: limit * np.tanh(gain * x / limit), amplitudes)


# COMPRESSION FIT

@pytest.mark.parametrize("gain, limit", [(1.0, 1.0), (2.4, 0.55), (0.3, 0.02)])
def test_tanh_fitted_to_its_compression_point(gain, limit):
    amplitudes = np.geomspace(0.01, 3.0, 14) * limit / gain
    params = model_fit.fit_compression(amplitudes, tanh_curve(gain, limit, amplitudes))
    known = TANH_ICP1 * limit / gain
    assert 20 * math.log10(model_fit.stage_icp1(params) / known) == pytest.approx(0.0, abs=0.15)
    assert params["gain"] == pytest.approx(gain, rel=0.01)


def test_fit_follows_an_order_of_points():
    amplitudes = np.geomspace(0.01, 3.0, 12)
    outputs = tanh_curve(1.0, 1.0, amplitudes)
    forward = model_fit.fit_compression(amplitudes, outputs)
    backward = model_fit.fit_compression(amplitudes[::-1], outputs[::-1])
    assert model_fit.stage_icp1(forward) == pytest.approx(model_fit.stage_icp1(backward), rel=1e-6)


def test_twice_the_gain_is_six_db():
    mixer = {"gain": 0.8, "vsat": 1.0, "knee": 2.0}
    amplifier = {"gain": 4.0, "vsat": 1.2, "knee": 2.0}
    doubled = dict(mixer, gain=1.6)
    base = model_fit.predicted_gain_db(mixer, amplifier, 150.0, -30.0)
    assert model_fit.predicted_gain_db(doubled, amplifier, 150.0, -30.0) - base == pytest.approx(20 * math.log10(2), abs=0.01)


def test_predicted_gain_known_answer():
    # -30 dBm into 50 ohm is 10 mV peak at a matched port, 10 mV at the drains, 40 mV open,
    # 16 mV into 100 ohm behind 150 ohm: -28.94 dBm, so +1.06 dB
    mixer = {"gain": 1.0, "vsat": 100.0, "knee": 2.0}
    amplifier = {"gain": 4.0, "vsat": 100.0, "knee": 2.0}
    expected = 10 * math.log10(0.016 ** 2 / 200 / 1e-3) + 30
    assert model_fit.predicted_gain_db(mixer, amplifier, 150.0, -30.0) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.1, 0.2, 0.3], [0.1, 0.2, 0.3]),
    ([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, float("nan"), 0.4]),
    ([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, -0.3, 0.4]),
    ([0.1, 0.2, 0.2, 0.4], [0.1, 0.2, 0.2, 0.4]),
    ([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3]),
])
def test_short_or_garbled_curve_fails(inputs, outputs):
    with pytest.raises(MeasureError):
        model_fit.fit_compression(inputs, outputs)


# SWEPT COMPRESSION POINT

def test_sweep_icp1_interpolates():
    levels = [-40, -20, -10, -5, 0]
    gains = [2.0, 2.0, 1.8, 1.5, 0.0]
    # 1 dB below 2.0 is crossed between -5 (1.5) and 0 (0.0), a third of the way
    assert model_fit.sweep_icp1(levels, gains) == pytest.approx(-5 + 5 / 3, abs=1e-9)


def test_sweep_icp1_either_order():
    levels = np.array([-40, -20, -10, -5, 0, 4])
    gains = np.array([2.0, 2.0, 1.8, 0.9, 0.2, -3.0])
    assert model_fit.sweep_icp1(levels[::-1], gains[::-1]) == pytest.approx(model_fit.sweep_icp1(levels, gains))


def test_sweep_icp1_takes_the_first_crossing():
    # a gain that recovers above the line must not move the point past its first crossing
    levels = [-40, -10, -5, 0, 4]
    gains = [2.0, 0.5, 1.9, 1.9, 0.0]
    assert model_fit.sweep_icp1(levels, gains) < -10


@pytest.mark.parametrize("levels, gains", [
    ([-40, -20, 0], [2.0, 1.9, 1.5]),
    ([-40], [2.0]),
    ([-40, -20, 0], [2.0, float("nan"), 0.0]),
    ([-40, -40, 0], [2.0, 2.0, 0.0]),
])
def test_sweep_without_compression_fails(levels, gains):
    with pytest.raises(MeasureError):
        model_fit.sweep_icp1(levels, gains)


# IF ROLL-OFF AND OUTPUT

def test_pole_recovered():
    frequencies = np.array([0.5, 1, 2, 3, 4, 5]) * 1e9
    response = 7.0 + model_fit.pole_response_db(frequencies, 3.2e9)
    pole, error = model_fit.fit_pole(frequencies, response, 1e9)
    assert pole == pytest.approx(3.2e9, rel=0.005)
    assert error < 1e-4


def test_pole_fit_either_order():
    frequencies = np.array([1, 2, 3, 4, 5]) * 1e9
    response = model_fit.pole_response_db(frequencies, 9e9)
    forward, _ = model_fit.fit_pole(frequencies, response, 1e9)
    backward, _ = model_fit.fit_pole(frequencies[::-1], response[::-1], 1e9)
    assert forward == pytest.approx(9e9, rel=0.005)
    assert backward == pytest.approx(forward, rel=1e-6)


def test_pole_of_twice_the_roll_off_is_lower():
    # a response that falls twice as far in dB is not mistaken for the same pole
    frequencies = np.array([1, 2, 3, 4]) * 1e9
    response = model_fit.pole_response_db(frequencies, 4e9)
    single, _ = model_fit.fit_pole(frequencies, response, 1e9)
    double, _ = model_fit.fit_pole(frequencies, 2 * response, 1e9)
    assert double < 0.75 * single


@pytest.mark.parametrize("frequencies, response", [
    ([1e9, 2e9, 3e9], [0.0, -1.0]),
    ([1e9, 2e9, 3e9], [0.0, float("nan"), -2.0]),
    ([1e9, 2e9, 2e9], [0.0, -1.0, -1.0]),
    ([0.5e9, 2e9, 3e9], [0.0, -1.0, -2.0]),
    ([1e9, 2e9], [0.0, -1.0]),
    ([1e9, 2e9, 3e9], [0.0, 0.5, 1.0]),
])
def test_pole_fit_short_or_garbled_fails(frequencies, response):
    with pytest.raises(MeasureError):
        model_fit.fit_pole(frequencies, response, 1e9)


def test_rising_response_is_flat_only_when_asked():
    frequencies, response = [1e9, 2e9, 3e9, 5e9], [0.0, 0.1, 0.2, 0.4]
    pole, error = model_fit.fit_pole(frequencies, response, 1e9, flat_if_rising=True)
    assert pole == model_fit.FLAT_POLE_HZ
    assert error == pytest.approx(math.sqrt((0.01 + 0.04 + 0.16) / 3))
    # a response that falls anywhere is still fitted with a pole
    falling, _ = model_fit.fit_pole(frequencies, [0.0, -0.5, -1.0, -2.0], 1e9, flat_if_rising=True)
    assert falling < 10e9
    # a garbled one still fails
    with pytest.raises(MeasureError):
        model_fit.fit_pole(frequencies, [0.0, float("nan"), 0.2, 0.4], 1e9, flat_if_rising=True)


def test_relative_response_and_missing_reference():
    assert list(model_bench.relative_db([0.5e9, 1e9, 2e9], [3.0, 2.0, 1.0])) == [1.0, 0.0, -1.0]
    with pytest.raises(MeasureError):
        model_bench.relative_db([0.5e9, 2e9], [3.0, 1.0])


def test_tone_sources_in_series():
    lines = model_bench.tone_sources([60e9, 61e9, 62e9], -30.0)
    assert [line.split()[:3] for line in lines] == [["VT1", "rfsource", "tone1"], ["VT2", "tone1", "tone2"], ["VT3", "tone2", "0"]]
    # -30 dBm available from 50 ohm is 20 mV of EMF peak
    assert float(lines[0].split()[4]) == pytest.approx(0.02, rel=1e-6)
    assert float(lines[2].split()[5]) == pytest.approx(62e9, rel=1e-9)


def test_output_resistance_known_answer():
    gain_100 = 20 * math.log10(100 / 250)
    gain_200 = 20 * math.log10(200 / 350)
    assert model_fit.output_resistance(gain_100, gain_200) == pytest.approx(150.0, rel=1e-9)
    with pytest.raises(MeasureError):
        model_fit.output_resistance(gain_200, gain_100)


def test_model_parameters_put_back_the_pole_loss():
    stage = {"gain": 2.0, "vsat": 1.0, "knee": 2.0}
    params = model_fit.model_parameters(stage, stage, 1e9, 1e12, 150.0, 40.0, if_hz=1e9)
    assert params["gain_mix"] == pytest.approx(2.0 * math.sqrt(2), rel=1e-9)
    assert params["gain_if"] == pytest.approx(2.0, rel=1e-6)


# BENCH PARSERS

def test_source_impedance_is_the_mean_admittance():
    z = model_bench.source_impedance((CASES / "zsource_phases.log").read_text())
    phases = [complex(20 + 80 * (1 + math.cos(2 * math.pi * k / 8)), -5.0) for k in range(8)]
    assert z == pytest.approx(1 / np.mean([1 / p for p in phases]), rel=1e-5)
    # the mean admittance sits well below the mean impedance of 100 ohm
    assert z.real < 80


@pytest.mark.parametrize("name", ["zsource_missing_phase.log", "zsource_garbled.log"])
def test_source_impedance_missing_or_garbled_fails(name):
    with pytest.raises(MeasureError):
        model_bench.source_impedance((CASES / name).read_text())


def test_source_network_sides():
    lines = model_bench.source_network(complex(50.0, -50.0))
    # 1/(50 - j50) = 0.01 + j0.01 S: 100 ohm in parallel with 1.59 pF at 1 GHz
    assert lines[0] == "RSP srcp inp 100"
    assert lines[2].startswith("CSP srcp inp 1.59155e-12")


def test_ac_results_read():
    frequencies, gains, pin, pin_200 = model_bench.ac_results((CASES / "ifamp_small_signal.log").read_text())
    assert list(frequencies[:2]) == [1e8, 2.5e8]
    assert pin == pytest.approx(5.71719)
    assert pin_200 == pytest.approx(8.78222)


@pytest.mark.parametrize("name", ["ifamp_no_load_step.log", "ifamp_not_finite.log"])
def test_ac_results_missing_or_garbled_fails(name):
    with pytest.raises(MeasureError):
        model_bench.ac_results((CASES / name).read_text())


def test_staircase_windows_are_flat():
    points, windows = model_bench.staircase([1.0, 2.0, 3.0], 9e-9, 1.5e-9, 1e-9)
    assert windows == [pytest.approx((8e-9, 9e-9)), pytest.approx((9.5e-9, 10.5e-9)), pytest.approx((11e-9, 12e-9))]
    times, values = zip(*points)
    for (start, stop), value in zip(windows, [1.0, 2.0, 3.0]):
        assert np.interp([start, stop], times, values) == pytest.approx([value, value])


def test_emf_of_minus_thirty_dbm():
    assert model_bench.emf_peak(-30) == pytest.approx(0.02, rel=1e-9)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1


# VERILOG-A MODEL

needs_tools = pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")),
                                 reason="openvaf and ngspice are needed to run the model")


@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vmix")
    model_bench.compile_model(ROOT, folder)
    return folder


def model_params(**changes):
    params = {"r_rf": 50.0, "r_lo": 50.0, "lo_peak": model_bench.LO_PEAK, "gain_mix": 0.7, "vsat_mix": 2.0, "knee_mix": 2.0,
              "gain_if": 4.0, "vsat_if": 0.5, "knee_if": 2.0, "pole_drain": 1e12, "pole_out": 1e12, "r_out": 150.0,
              "lo_rf_isolation": 40.0}
    params.update(changes)
    return params


@needs_tools
def test_model_gain_and_isolation_known_answer(model_folder):
    bench = model_bench.Bench(ROOT, model_folder, None, None)
    rows = model_bench.run_model(bench, model_params(), [-40.0, -30.0])
    mixer = {"gain": 0.7, "vsat": 2.0, "knee": 2.0}
    amplifier = {"gain": 4.0, "vsat": 0.5, "knee": 2.0}
    assert rows[1]["gain_db"] == pytest.approx(model_fit.predicted_gain_db(mixer, amplifier, 150.0, -30.0), abs=0.1)
    assert rows[1]["lo_rf_isolation_db"] == pytest.approx(40.0, abs=0.2)


@needs_tools
def test_model_twice_the_mixer_gain_is_six_db(model_folder):
    bench = model_bench.Bench(ROOT, model_folder, None, None)
    base = model_bench.run_model(bench, model_params(), [-40.0])[0]["gain_db"]
    doubled = model_bench.run_model(bench, model_params(gain_mix=1.4), [-40.0])[0]["gain_db"]
    assert doubled - base == pytest.approx(20 * math.log10(2), abs=0.05)


@needs_tools
def test_model_compresses_where_its_stage_does(model_folder):
    bench = model_bench.Bench(ROOT, model_folder, None, None)
    levels = list(np.arange(-40.0, 8.5, 0.5))
    rows = model_bench.run_model(bench, model_params(pole_drain=5e9), levels)
    swept = model_fit.sweep_icp1(levels, [row["gain_db"] for row in rows])
    # The IF stage saturates first: its input peak at 1 dB, back through the mixer gain and the
    # drain pole to the port. The pole must be there, because it keeps the sum at 119 GHz out of
    # the stages (with it at 1 THz the model compresses 5 dB early).
    amplifier = {"gain": 4.0, "vsat": 0.5, "knee": 2.0}
    port_peak = model_fit.stage_icp1(amplifier) / (0.7 * model_fit.pole_loss(1e9, 5e9))
    expected = 10 * math.log10(port_peak ** 2 / (2 * 50) / 1e-3)
    assert swept == pytest.approx(expected, abs=0.3)


# RECORDS

import model_records  # noqa: E402


@pytest.mark.parametrize("if_hz, window", [(1e9, 1e-9), (1.5e9, 2 / 1.5e9), (0.5e9, 2e-9), (8e9, 1e-9), (0.75e9, 4 / 3e9)])
def test_record_window_holds_whole_periods(if_hz, window):
    assert model_bench.whole_window(if_hz) == pytest.approx(window, rel=1e-12)


def test_record_without_a_corner_fit_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text('{"gain_mix": 1.0}\n')
    with pytest.raises(MeasureError):
        model_records.fitted_parameters(tmp_path)


def test_record_with_a_garbled_fit_fails(tmp_path):
    for corner in model_records.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_params.json").write_text('{"gain_mix": NaN}\n' if corner == "fast_hot" else '{"gain_mix": 1.0}\n')
    with pytest.raises(MeasureError):
        model_records.fitted_parameters(tmp_path)
