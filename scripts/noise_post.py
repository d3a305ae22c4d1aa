import argparse
import math
import os
import re
import sys
from pathlib import Path

from vmix_measure import MeasureError, if_power_dbm, read_wrdata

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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SSB noise-figure estimate from frozen-LO noise and a short conversion run")
    parser.add_argument("--start", type=float, required=True, help="IF window start, s")
    parser.add_argument("--stop", type=float, required=True, help="IF window stop, s")
    parser.add_argument("--rf-dbm", type=float, required=True, help="available RF power of the conversion run")
    parser.add_argument("--phases", type=int, default=8)
    options = parser.parse_args(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = read_wrdata(folder / "noisegain.dat", ["v(ifp)", "v(ifn)"])
        gain_db = if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], 1e9, options.start, options.stop) - options.rf_dbm
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such log")
        noise = frozen_noise(log.read_text(errors="replace"), options.phases)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"frozen_gain_db = {gain_db:.4f}")
    print(f"nf_ssb_db = {ssb_noise_figure(noise, 10 ** (gain_db / 10)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
