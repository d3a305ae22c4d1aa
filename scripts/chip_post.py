import argparse
import os
import sys
from pathlib import Path

from vmix_measure import (MeasureError, dbm, if_power_dbm, isolation_db, read_timing, read_wrdata, reflection, resolve_time, return_loss_db,
                          tone, vector_names, window_mean, window_series, write_touchstone)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="IF power, conversion gain, LO leakage and IF settling of the chip bench")
    parser.add_argument("--file", default="chip.dat", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--timing", help="include file of the deck whose .param lines hold the window's times")
    parser.add_argument("--start", required=True, help="window start: seconds, or a time named in the timing file")
    parser.add_argument("--stop", required=True, help="window stop: seconds, or a time named in the timing file")
    parser.add_argument("--settle", type=int, default=0, help="earlier windows of equal length to print for the settling check")
    parser.add_argument("--if-hz", type=float, default=1e9)
    parser.add_argument("--lo-ghz", type=float, default=59.0, help="LO frequency, with the RF one IF above it")
    parser.add_argument("--touchstone", default="rf_port.s1p", help="reflection at the RF port, written when the file holds v(rfsource)")
    parser.add_argument("--rf-dbm", type=float, required=True, help="available RF power")
    parser.add_argument("--lo-dbm", type=float, required=True, help="available LO power")
    parser.add_argument("--rf-port-only", action="store_true",
                        help="print only the LO leaving the RF port, for a window that the IF has not settled in")
    options = parser.parse_args(arguments)
    lo_hz = options.lo_ghz * 1e9
    rf_hz = lo_hz + options.if_hz

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.file
    try:
        times = read_timing(options.timing) if options.timing else {}
        start = resolve_time(options.start, times)
        stop = resolve_time(options.stop, times)
        # The supply and the RF source are optional columns, because the mixpair bench has neither
        optional = [name for name in ("i(vdd)", "v(rfsource)") if name in vector_names(path)]
        wave = read_wrdata(path, ["v(ifp)", "v(ifn)", "v(rf)", *optional])
        if_dbm = if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], options.if_hz, start, stop)
        lo_if_dbm = if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], lo_hz, start, stop)
        isolation = isolation_db(wave["time"], wave["v(rf)"], lo_hz, start, stop, options.lo_dbm)
        lo2_rf_dbm = dbm(tone(wave["time"], wave["v(rf)"], 2 * lo_hz, start, stop), 50.0)
        supply_ma = -1e3 * window_mean(wave["time"], wave["i(vdd)"], start, stop) if "i(vdd)" in wave else None
        gamma = return_loss = None
        if "v(rfsource)" in wave:
            gamma = reflection(wave["time"], wave["v(rf)"], wave["v(rfsource)"], rf_hz, start, stop)
            return_loss = return_loss_db(gamma)
        series = window_series(wave["time"], wave["v(ifp)"], wave["v(ifn)"], options.if_hz, start, stop, options.settle)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if options.rf_port_only:
        print(f"lo_rf_isolation_db = {isolation:.4f}")
        print(f"lo2_rf_dbm = {lo2_rf_dbm:.4f}")
        return 0

    for begin, level in series:
        print(f"IF power from {begin * 1e9:.3f} ns: {level:.4f} dBm")
    print(f"if_dbm = {if_dbm:.4f}")
    print(f"gain_db = {if_dbm - options.rf_dbm:.4f}")
    print(f"lo_rf_isolation_db = {isolation:.4f}")
    print(f"lo_if_dbm = {lo_if_dbm:.4f}")
    print(f"lo2_rf_dbm = {lo2_rf_dbm:.4f}")
    if supply_ma is not None:
        print(f"supply_ma = {supply_ma:.4f}")
    if gamma is not None:
        print(f"rf_return_loss_db = {return_loss:.4f}")
        corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
        write_touchstone(path.parent / options.touchstone, [rf_hz], [gamma],
                         comments=[f"RF port with the LO on, {options.rf_dbm:g} dBm available at {rf_hz / 1e9:g} GHz, {corner}",
                                   f"incident and reflected waves from {options.file} over {start:g} to {stop:g} s"])
    if options.settle:
        print(f"if_settle_db = {series[-1][1] - series[-2][1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
