import argparse
import os
import sys
from pathlib import Path

from vmix_measure import MeasureError, bandwidth, if_power_dbm, read_timing, read_wrdata, resolve_time


def main(arguments=None):
    parser = argparse.ArgumentParser(description="IF -3 dB bandwidth from RF tones converted in one transient")
    parser.add_argument("--file", default="ifbw.dat", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--timing", help="include file of the deck whose .param lines hold the window's times")
    parser.add_argument("--start", required=True, help="window start: seconds, or a time named in the timing file")
    parser.add_argument("--stop", required=True, help="window stop: seconds, or a time named in the timing file")
    parser.add_argument("--tones-ghz", required=True, help="IF tones, comma separated")
    parser.add_argument("--reference-ghz", type=float, default=1.0, help="highest tone that may set the passband level")
    options = parser.parse_args(arguments)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.file
    try:
        times = read_timing(options.timing) if options.timing else {}
        start = resolve_time(options.start, times)
        stop = resolve_time(options.stop, times)
        tones = [float(word) * 1e9 for word in options.tones_ghz.split(",")]
        wave = read_wrdata(path, ["v(ifp)", "v(ifn)"])
        levels = [if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], tone, start, stop) for tone in tones]
        width = bandwidth(tones, levels, options.reference_ghz * 1e9)
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for tone, level in zip(tones, levels):
        print(f"IF tone at {tone / 1e9:g} GHz: {level:.3f} dBm")
    print(f"bw_ghz = {width / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
