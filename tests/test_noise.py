import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from noise_figure import BOLTZMANN, STANDARD_KELVIN, frozen_noise, ssb_noise_figure  # noqa: E402
from vmix_measure import MeasureError  # noqa: E402


def phase_lines(densities):
    return "\n".join(f"frozen phase {index} output noise {density:.6e} V/rtHz" for index, density in densities)


def test_mean_of_power_not_of_density():
    log = phase_lines([(0, 1e-9), (1, 3e-9)])
    assert frozen_noise(log, 2) == pytest.approx((1e-18 + 9e-18) / 2, rel=1e-6)


def test_phase_order_does_not_matter():
    forward = phase_lines([(0, 1e-9), (1, 2e-9), (2, 4e-9)])
    backward = phase_lines([(2, 4e-9), (1, 2e-9), (0, 1e-9)])
    assert frozen_noise(forward, 3) == frozen_noise(backward, 3)


def test_noiseless_mixer_is_three_db():
    assert ssb_noise_figure(0.0, 1.0) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_device_noise_equal_to_one_band_of_source_noise():
    gain = 2.0
    source = BOLTZMANN * STANDARD_KELVIN * gain * 100.0
    assert ssb_noise_figure(source, gain) == pytest.approx(10 * math.log10(3), abs=1e-9)
    # twice the noise must not read the same
    assert ssb_noise_figure(2 * source, gain) == pytest.approx(10 * math.log10(4), abs=1e-9)


@pytest.mark.parametrize("log", [
    phase_lines([(0, 1e-9)]),
    phase_lines([(0, 1e-9), (2, 1e-9)]),
    "frozen phase 0 output noise nan V/rtHz\nfrozen phase 1 output noise 1e-9 V/rtHz",
    "frozen phase 0 output noise -1e-9 V/rtHz\nfrozen phase 1 output noise 1e-9 V/rtHz",
    "",
])
def test_missing_or_garbled_phases_fail(log):
    with pytest.raises(MeasureError):
        frozen_noise(log, 2)


# COMMAND BENCH

import noise_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_code_bits_msb_first():
    assert noise_bench.code_bits(22) == ".param bit4=1 bit3=0 bit2=1 bit1=1 bit0=0"
    assert noise_bench.code_bits(1) == ".param bit4=0 bit3=0 bit2=0 bit1=0 bit0=1"


@pytest.mark.parametrize("text, code", [
    ("done = 1\ncode = 24\nrange_err = 0\n", 24),
    ("code = 0\ndone = 1\n", 0),
    ("done = 1\ncode = 31\n", 31),
])
def test_search_code_read(text, code):
    assert noise_bench.search_code(text) == code


@pytest.mark.parametrize("text", [
    "done = 0\ncode = 16\n",
    "done = 1\n",
    "code = 16\n",
    "done = 1\ncode = 32\n",
    "done = 1\ncode = 7.5\n",
    "done = 1\ncode = x\n",
    "",
])
def test_unfinished_or_garbled_search_fails(text):
    with pytest.raises(MeasureError):
        noise_bench.search_code(text)


def test_deck_is_flattened_with_the_root(tmp_path):
    target = tmp_path / "run.sp"
    noise_bench.write_deck(CASES / "deck_top.sp", target, Path("/project"), "header.spice", "cells.spice", [".param bit0=1"])
    lines = target.read_text().splitlines()
    assert lines[0] == "deck with a nested include"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert "RPART a 0 1k" in lines
    assert '.model controller d_cosim sim_args=["/project/build/rtl/trim_ctrl.vvp"]' in lines
    assert lines[-2:] == [".param bit0=1", ".end"]
    assert lines.count(".end") == 1


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        noise_bench.write_deck(CASES / "deck_broken.sp", tmp_path / "run.sp", ROOT, "h", "n")


def test_outside_signoff_the_bench_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise_bench.main(["--start", "6e-9", "--stop", "7e-9", "--rf-dbm", "-30"]) == 1


def test_ngspice_failure_raises_and_a_clean_run_returns(tmp_path):
    (tmp_path / "broken.sp").write_text((CASES / "deck_unknown_subckt.sp").read_text())
    with pytest.raises(MeasureError):
        noise_bench.run_ngspice(tmp_path / "broken.sp", tmp_path)
    (tmp_path / "clean.sp").write_text("clean deck\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet va = v(a)\necho \"va = $&va\"\n.endc\n.end\n")
    assert float(noise_bench.figures(noise_bench.run_ngspice(tmp_path / "clean.sp", tmp_path))["va"]) == pytest.approx(1.0, rel=1e-6)


# CONTRIBUTIONS BY DEVICE GROUP
from noise_groups import core_nets, device_totals, group_of, group_powers  # noqa: E402


def test_device_totals_leave_out_each_generator_of_a_total():
    totals = device_totals((CASES / "noise_contributions.txt").read_text())
    assert "n.xcore.x5.nsg13_lv_nmos" in totals
    assert "n.xcore.x5.nsg13_lv_nmos_idid" not in totals
    assert "rrf_thermal" not in totals
    # xqn1 is not a generator of xqn10, though its name is a prefix
    assert {"q.xif.xqn1.qnpn13g2", "q.xif.xqn10.qnpn13g2"} <= set(totals)
    squares = sum(value ** 2 for value in totals.values())
    assert math.sqrt(squares) == pytest.approx(4.038564e-09, rel=1e-5)


def test_groups_of_extracted_core_from_its_nets():
    nets = core_nets((CASES / "noise_core.spice").read_text())
    assert group_of("n.xcore.x5.nsg13_lv_nmos", nets) == "pair"
    assert group_of("n.xcore.x68.nr1", nets) == "crf_ties"
    assert group_of("n.xcore.x0.nsg13_lv_pmos", nets) == "core_other"


def test_groups_of_schematic_paths():
    assert group_of("n.xcore.xpair.xm1.nsg13_lv_nmos", {}) == "pair"
    assert group_of("n.xcore.xpair.xct2.r1", {}) == "crf_ties"
    assert group_of("r.xcore.xcrf.r1", {}) == "crf_ties"
    assert group_of("q.xcore.xq1.qnpn13g2", {}) == "lo_path"
    assert group_of("n.xif.xrbp.nr1", {}) == "base_bias"
    assert group_of("r.xif.rinn", {}) == "if_input"
    assert group_of("n.xif.xrinp.nr1", {}) == "if_input"
    assert group_of("q.xif.xqp7.qnpn13g2", {}) == "if_pair"
    assert group_of("n.xif.xren3.nr1", {}) == "if_degeneration"
    assert group_of("r.xmatch.rsh", {}) == "match"
    assert group_of("rrf", {}) == "source"
    assert group_of("n.xbias.xmpif.nsg13_lv_pmos", {}) == "bias_gen"
    assert group_of("r.xnew.r1", {}) == "other"


def test_group_powers_average_the_phases():
    text = (CASES / "noise_contributions.txt").read_text()
    powers = group_powers([text, text.replace("2.000000e-09", "0.000000e+00")], {})
    assert powers["base_bias"] == pytest.approx(2e-18, rel=1e-6)


@pytest.mark.parametrize("text", ["onoise_r.xif.rinp = nan\n", "onoise_r.xif.rinp = -1e-9\n", "frequency = 1e9\n"])
def test_unusable_contributions_fail(text):
    with pytest.raises(MeasureError):
        device_totals(text)
