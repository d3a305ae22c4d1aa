import argparse
import os
import sys
from pathlib import Path

from vmix_measure import MeasureError, if_power_dbm, isolation_db, read_wrdata


def main(arguments=None):
    parser = argparse.ArgumentParser(description="IF power, conversion gain and LO-to-RF isolation of the chip bench")
    parser.add_argument("--file", default="chip.dat", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    parser.add_argument("--if-hz", type=float, default=1e9)
    parser.add_argument("--lo-hz", type=float, default=59e9)
    parser.add_argument("--rf-dbm", type=float, required=True, help="available RF power")
    parser.add_argument("--lo-dbm", type=float, required=True, help="available LO power")
    options = parser.parse_args(arguments)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.file
    try:
        wave = read_wrdata(path, ["v(ifp)", "v(ifn)", "v(rf)"])
        if_dbm = if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], options.if_hz, options.start, options.stop)
        isolation = isolation_db(wave["time"], wave["v(rf)"], options.lo_hz, options.start, options.stop, options.lo_dbm)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"if_dbm = {if_dbm:.4f}")
    print(f"gain_db = {if_dbm - options.rf_dbm:.4f}")
    print(f"lo_rf_isolation_db = {isolation:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
