import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from noise_post import BOLTZMANN, STANDARD_KELVIN, frozen_noise, ssb_noise_figure  # noqa: E402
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
