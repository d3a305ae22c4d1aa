import argparse
import os
import sys
from pathlib import Path

import chip_post
from noise_bench import run_ngspice, signoff_environment, write_deck
from vmix_measure import MeasureError


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The whole chip: the product's search then the IF window at a corner, "
                                                 "the LO at the RF port at a code set by operating points in a mismatch sample")
    parser.add_argument("--deck", default="benches/chip.sp")
    parser.add_argument("--sample-deck", default="benches/isolation.sp")
    parser.add_argument("--timing", default="benches/timing.inc")
    parser.add_argument("--rf-dbm", type=float, default=-30.0)
    parser.add_argument("--lo-dbm", type=float, default=0.0)
    parser.add_argument("--lo-ghz", type=float, default=59.0)
    options = parser.parse_args(arguments)

    # A mismatch sample reads only the LO leaving the RF port, which needs neither the search nor
    # the IF's settling, so it runs the short deck. signoff sets SIGNOFF_SEED for samples alone.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    deck, name = (options.sample_deck, "isolation") if sample else (options.deck, "chip")
    try:
        folder, header, netlist = signoff_environment()
        root = Path.cwd()
        levels = [f".param lo_ghz={options.lo_ghz:g}", f".param lo_dbm={options.lo_dbm:g}", f".param rf_dbm={options.rf_dbm:g}"]
        write_deck(root / deck, folder / f"{name}.sp", root, header, netlist, levels)
        text = run_ngspice(folder / f"{name}.sp", folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)

    post = ["--timing", options.timing, "--rf-dbm", str(options.rf_dbm), "--lo-dbm", str(options.lo_dbm), "--lo-ghz", str(options.lo_ghz)]
    if sample:
        post += ["--start", "t_isolation", "--stop", "t_isolation_stop", "--rf-port-only"]
    else:
        post += ["--start", "t_window", "--stop", "t_chip_stop", "--settle", "4"]
    return chip_post.main(post)


if __name__ == "__main__":
    sys.exit(main())
