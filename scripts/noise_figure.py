import math
import re

from vmix_measure import MeasureError

BOLTZMANN = 1.380649e-23
STANDARD_KELVIN = 290.0
PHASE_LINE = re.compile(r"^frozen phase (\S+) output noise (\S+) V/rtHz\s*$")


def frozen_noise(log_text, phases):
    """Mean output noise power density over the frozen LO phases, V^2/Hz."""
    found = {}
    for line in log_text.splitlines():
        match = PHASE_LINE.match(line.strip())
        if match:
            try:
                phase, density = int(float(match[1])), float(match[2])
            except ValueError:
                raise MeasureError(f"unreadable noise line '{line.strip()}'") from None
            if not math.isfinite(density) or density <= 0:
                raise MeasureError(f"phase {phase} has output noise {density}")
            found[phase] = density
    if sorted(found) != list(range(phases)):
        raise MeasureError(f"noise lines for phases {sorted(found)}, not 0 to {phases - 1}")
    return sum(density ** 2 for density in found.values()) / phases


def ssb_noise_figure(output_noise, conversion_gain, load_ohms=100.0):
    """SSB noise figure: the source's noise in both the signal and the image band is converted."""
    source = BOLTZMANN * STANDARD_KELVIN * conversion_gain * load_ohms
    return 10.0 * math.log10(2.0 + output_noise / source)

