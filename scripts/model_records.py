import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

import model_bench
import model_fit
from vmix_measure import MeasureError, bandwidth

CORNERS = ("tt", "slow_cold", "fast_hot")


def fitted_parameters(runs):
    """Model parameters that the model bench wrote at each corner under a signoff output folder."""
    found = {}
    for corner in CORNERS:
        path = runs / "spec" / "model" / corner / "model_params.json"
        if not path.is_file():
            raise MeasureError(f"{path}: no fit at {corner}; run the model bench there first")
        try:
            params = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in params.values()):
            raise MeasureError(f"{path}: a parameter is not a finite number")
        found[corner] = params
    return found


def compression(bench, fits, levels):
    rows = []
    for corner, params in fits.items():
        sweep = model_bench.run_model(bench, params, levels)
        icp1 = model_fit.sweep_icp1(levels, [row["gain_db"] for row in sweep])
        rows += [(corner, row["rf_dbm"], row["if_dbm"], row["gain_db"], icp1) for row in sweep]
    header = "corner,rf_dbm,if_dbm,gain_db,icp1_dbm"
    return header, [f"{corner},{level:.2f},{power:.4f},{gain:.4f},{icp1:.3f}" for corner, level, power, gain, icp1 in rows]


def ifgain(bench, fits, frequencies, rf_dbm):
    rows = []
    for corner, params in fits.items():
        for if_hz in frequencies:
            window = model_bench.whole_window(if_hz)
            row = model_bench.run_model(bench, params, [rf_dbm], first=window + 1e-9, dwell=window + 1e-9, window=window,
                                        rf_hz=model_bench.LO_HZ + if_hz, name="ifgain", isolation=False)[0]
            rows.append((corner, if_hz, row["gain_db"]))
        width = bandwidth(frequencies, [gain for name, _, gain in rows if name == corner], model_bench.IF_HZ)
        print(f"{corner}: model IF -3 dB bandwidth {width / 1e9:.3f} GHz")
    header = "corner,if_ghz,gain_db"
    return header, [f"{corner},{if_hz / 1e9:.3f},{gain:.4f}" for corner, if_hz, gain in rows]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Long records of the Verilog-A model at the fits of the model bench")
    parser.add_argument("record", choices=["compression", "ifgain"])
    parser.add_argument("--runs", required=True, help="signoff output folder of the model bench at every corner")
    parser.add_argument("--out", required=True, help="CSV file to write")
    parser.add_argument("--work", help="folder for the model runs (default: a folder beside --runs)")
    parser.add_argument("--levels", default="-40:10:0.5", help="first:last:step of the RF sweep, dBm")
    parser.add_argument("--if-ghz", default="0.5,0.75,1,1.5,2,2.5,3,4,5,6,8")
    parser.add_argument("--rf-dbm", type=float, default=-30.0)
    options = parser.parse_args(arguments)

    out = Path(options.out)
    work = Path(options.work) if options.work else Path(options.runs).parent / f"{out.stem}_runs"
    try:
        work.mkdir(parents=True, exist_ok=True)
        fits = fitted_parameters(Path(options.runs))
        root = Path.cwd()
        model_bench.compile_model(root, work)
        bench = model_bench.Bench(root, work, None, None)
        if options.record == "compression":
            first, last, step = (float(word) for word in options.levels.split(":"))
            levels = [float(level) for level in np.round(np.arange(first, last + step / 2, step), 6)]
            header, lines = compression(bench, fits, levels)
            about = f"# make compression: model RF sweep from {first:g} to {last:g} dBm at the fit of each corner"
        else:
            frequencies = [1e9 * float(word) for word in options.if_ghz.split(",")]
            header, lines = ifgain(bench, fits, frequencies, options.rf_dbm)
            about = f"# make ifgain: model gain over the IF band at {options.rf_dbm:g} dBm RF, at the fit of each corner"
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out.write_text("\n".join([about, header, *lines]) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
