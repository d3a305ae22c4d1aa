import argparse
import os
import sys
from pathlib import Path

from vmix_measure import MeasureError, isolation_db, read_wrdata


def main(arguments=None):
    parser = argparse.ArgumentParser(description="LO-to-RF isolation of the core bench")
    parser.add_argument("--file", default="core.dat", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    parser.add_argument("--lo-hz", type=float, default=59e9)
    parser.add_argument("--lo-dbm", type=float, required=True, help="available LO power")
    options = parser.parse_args(arguments)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.file
    try:
        wave = read_wrdata(path, ["v(rf)"])
        isolation = isolation_db(wave["time"], wave["v(rf)"], options.lo_hz, options.start, options.stop, options.lo_dbm)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"lo_rf_isolation_db = {isolation:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
