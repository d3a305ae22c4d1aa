import argparse
import os
import sys
from pathlib import Path

from vmix_measure import (MeasureError, bandwidth, if_power_dbm, read_timing, read_wrdata, reflection, resolve_time, return_loss_db,
                          write_touchstone)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="IF -3 dB bandwidth from RF tones converted in one transient")
    parser.add_argument("--file", default="ifbw.dat", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--timing", help="include file of the deck whose .param lines hold the window's times")
    parser.add_argument("--start", required=True, help="window start: seconds, or a time named in the timing file")
    parser.add_argument("--stop", required=True, help="window stop: seconds, or a time named in the timing file")
    parser.add_argument("--tones-ghz", required=True, help="IF tones, comma separated")
    parser.add_argument("--reference-ghz", type=float, default=1.0, help="highest tone that may set the passband level")
    parser.add_argument("--rf-dbm", type=float, help="available power of each RF tone, to print each tone's gain")
    parser.add_argument("--touchstone", help="write the RF port's reflection at each RF tone to this file")
    parser.add_argument("--lo-ghz", type=float, default=59.0, help="LO frequency, for the RF tones of the reflection")
    parser.add_argument("--lower-ghz", help="IFs of the tones below the LO, comma separated, read for the reflection only")
    parser.add_argument("--band-ghz", help="RF band, 'low,high', over which the worst return loss is printed")
    options = parser.parse_args(arguments)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.file
    try:
        times = read_timing(options.timing) if options.timing else {}
        start = resolve_time(options.start, times)
        stop = resolve_time(options.stop, times)
        tones = [float(word) * 1e9 for word in options.tones_ghz.split(",")]
        lower = [float(word) * 1e9 for word in options.lower_ghz.split(",")] if options.lower_ghz else []
        if set(lower) & set(tones):
            raise MeasureError("a tone below the LO shares its IF with a tone above it")
        wave = read_wrdata(path, ["v(ifp)", "v(ifn)"])
        levels = [if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], tone, start, stop) for tone in tones]
        width = bandwidth(tones, levels, options.reference_ghz * 1e9)
        if options.touchstone:
            port = read_wrdata(path, ["v(rf)", "v(rfsource)"])
            carriers = [options.lo_ghz * 1e9 - tone for tone in lower] + [options.lo_ghz * 1e9 + tone for tone in tones]
            gammas = [reflection(port["time"], port["v(rf)"], port["v(rfsource)"], carrier, start, stop) for carrier in carriers]
        if options.band_ghz:
            if not options.touchstone:
                raise MeasureError("the band's return loss needs the reflection, which --touchstone reads")
            low, high = (float(word) * 1e9 for word in options.band_ghz.split(","))
            in_band = [gamma for carrier, gamma in zip(carriers, gammas) if low <= carrier <= high]
            if len(in_band) < 2:
                raise MeasureError(f"fewer than two RF tones fall in {options.band_ghz} GHz")
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for tone, level in zip(tones, levels):
        gain = f", gain {level - options.rf_dbm:.3f} dB" if options.rf_dbm is not None else ""
        print(f"IF tone at {tone / 1e9:g} GHz: {level:.3f} dBm{gain}")
    if options.touchstone:
        for carrier, gamma in sorted(zip(carriers, gammas), key=lambda pair: pair[0]):
            print(f"RF tone at {carrier / 1e9:g} GHz: return loss {return_loss_db(gamma):.2f} dB")
        corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
        write_touchstone(path.parent / options.touchstone, carriers, gammas,
                         comments=[f"RF port with the LO on at {options.lo_ghz:g} GHz, tones converted at once, {corner}",
                                   f"incident and reflected waves from {options.file} over {start:g} to {stop:g} s"])
    if options.band_ghz:
        print(f"rf_return_loss_band_db = {min(return_loss_db(gamma) for gamma in in_band):.3f}")
    print(f"bw_ghz = {width / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
