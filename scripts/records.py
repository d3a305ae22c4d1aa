import argparse
import csv
import io
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
RUN_NAME = re.compile(rf"^(?P<corner>{'|'.join(CORNERS)})(?:_sample_(?P<sample>\d+))?"
                      r"(?:_(?P<name>[a-z]+(?:_[a-z]+)*)_(?P<value>[-+0-9.e]+))?$")
TONE_LINE = re.compile(r"^IF tone at (?P<ghz>[0-9.]+) GHz: (?P<dbm>[-+0-9.e]+) dBm, gain (?P<gain>[-+0-9.e]+) dB$")
SERIES_LINE = re.compile(r"^IF power from (?P<ns>[-+0-9.e]+) ns: (?P<dbm>[-+0-9.e]+) dBm$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SETTLING_LINE = re.compile(rf"^settling (?P<ns>\d+) ns: vg (?P<vg>{NUMBER}) V, drains (?P<drains>{NUMBER}) V, bases (?P<bases>{NUMBER}) V, "
                           rf"bias (?P<bias>{NUMBER}) V, baseref (?P<baseref>{NUMBER}) V, q1 (?P<q1>{NUMBER}) mA$")
DAC_LINE = re.compile(r"^DAC code (?P<code>\d+): vg (?P<vg>\S+) V, replica gate (?P<gate>\S+) V, replica (?P<ohm>\S+) ohm at (?P<current>\S+) uA$")


class RecordError(ValueError):
    pass


# RUNS OF ONE BENCH

def core_netlist(netlists):
    """'extracted' or 'schematic': how a signoff run's netlists folder simulated the drawn core."""
    netlists = Path(netlists)
    if (netlists / "vmix_core.spice").is_file():
        return "extracted"
    if (netlists / "vmix_core.schematic.spice").is_file():
        return "schematic"
    raise RecordError(f"{netlists}: no netlist of vmix_core, so the run can't be told schematic or extracted")


def netlist_kind(out):
    """How the drawn core was simulated in a signoff output folder."""
    if core_netlist(Path(out) / "netlists") == "extracted":
        return "extracted vmix_core, other blocks as schematics"
    return "schematics only"


def read_figures(lines):
    """Figures printed as 'name = number', the last value of a name winning as in signoff."""
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def run_lines(folder):
    """Log lines of one run: a deck's run.log and post.log, or a command bench's command.log."""
    lines = []
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            lines += path.read_text(errors="replace").splitlines()
    if not lines:
        raise RecordError(f"{folder}: no run.log, post.log or command.log")
    return lines


def bench_runs(out, bench, corners=CORNERS):
    """Every run folder of a bench, keyed by (corner, sample, swept value), with its log lines."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: no runs of bench {bench}")
    runs = {}
    for path in sorted(folder.iterdir()):
        match = RUN_NAME.match(path.name)
        if not path.is_dir() or not match or match["corner"] not in corners:
            continue
        sample = int(match["sample"]) if match["sample"] else 0
        value = float(match["value"]) if match["value"] else None
        runs[(match["corner"], sample, value)] = run_lines(path)
    missing = [corner for corner in corners if not any(key[0] == corner for key in runs)]
    if missing:
        raise RecordError(f"{folder}: no run at {', '.join(missing)}")
    return runs


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where}: {', '.join(missing)} not printed")
    return [figures[name] for name in names]


def where(corner, sample=0, value=None):
    text = corner + (f" sample {sample}" if sample else "")
    return text + (f" at {value:g}" if value is not None else "")


# RECORDS

def gain_code(out, codes):
    rows = []
    runs = bench_runs(out, "gaincode")
    for corner in CORNERS:
        for code in codes:
            key = (corner, 0, float(code))
            if key not in runs:
                raise RecordError(f"gaincode: no run at {corner} with code {code}")
            figures = read_figures(runs[key])
            forced, gain, settle, vg, drift = need(figures, ["code", "gain_db", "if_settle_db", "vg_v", "vg_drift_mv"], where(*key))
            if forced != code:
                raise RecordError(f"gaincode: {where(*key)} put code {forced:g} on the DAC")
            rows.append([corner, code, gain, vg, settle, before_window_trend(runs[key], where(*key)), drift])
    return ["corner", "code", "gain_db", "vg_v", "if_settle_db", "trend_before_window_db", "vg_drift_mv"], rows


def before_window_trend(lines, place):
    """IF power of the last 1 ns before the window less the one before it.

    Both lie before the window's fine step grid, so unlike if_settle_db the difference holds no change of step size.
    """
    series = sorted((float(match["ns"]), float(match["dbm"])) for match in map(SERIES_LINE.match, lines) if match)
    if len(series) < 3:
        raise RecordError(f"{place}: {len(series)} IF power windows printed, at least 3 needed")
    return series[-2][1] - series[-3][1]


def chip(out):
    names = ["code", "gain_db", "lo_rf_isolation_db", "lo2_rf_dbm", "lo_if_dbm", "supply_ma", "power_mw", "rf_return_loss_db"]
    runs = bench_runs(out, "chip")
    rows = []
    for corner in CORNERS:
        key = (corner, 0, None)
        if key not in runs:
            raise RecordError(f"chip: no run at {corner} without mismatch")
        rows.append([corner, *need(read_figures(runs[key]), names, where(*key))])
    return ["corner", *names], rows


def trim(out, samples):
    names = ["code", "replica_error_pct", "range_err", "wrong_decisions_10mv"]
    runs = bench_runs(out, "trim")
    rows = []
    for corner in CORNERS:
        for sample in range(1, samples + 1):
            key = (corner, sample, None)
            if key not in runs:
                raise RecordError(f"trim: no run at {where(*key)}")
            rows.append([corner, sample, *need(read_figures(runs[key]), names, where(*key))])
    return ["corner", "sample", *names], rows


def settling(out, corners=("tt",)):
    """IF power and node averages in each nanosecond after the LO start, with the IF power's distance from its last value."""
    runs = bench_runs(out, "settling", corners)
    rows = []
    for corner in corners:
        key = (corner, 0, None)
        if key not in runs:
            raise RecordError(f"settling: no run at {corner} without mismatch")
        series = sorted((float(match["ns"]), float(match["dbm"])) for match in map(SERIES_LINE.match, runs[key]) if match)
        nodes = {}
        for line in runs[key]:
            match = SETTLING_LINE.match(line.strip())
            if match:
                nodes[int(match["ns"])] = [float(match[name]) for name in ("vg", "drains", "bases", "bias", "baseref", "q1")]
        if not series or not nodes:
            raise RecordError(f"settling: {corner} printed {len(series)} IF windows and {len(nodes)} node lines")
        if sorted(nodes) != list(range(len(nodes))) or len(series) != len(nodes):
            raise RecordError(f"settling: {corner} printed {len(series)} IF windows against nanoseconds {sorted(nodes)}")
        start = series[0][0]
        final = series[-1][1]
        for index, (begin, level) in enumerate(series):
            if abs(begin - start - index) > 1e-3:
                raise RecordError(f"settling: {corner} IF window at {begin:g} ns is not {index} ns after the first")
            rows.append([corner, index, level, level - final, *nodes[index]])
    return ["corner", "ns_after_lo", "if_dbm", "from_final_db", "vg_v", "drains_v", "bases_v", "bias_v", "baseref_v", "q1_ma"], rows


def trim_iref(out, currents):
    """Search at each IREF in uA at tt: code, replica error, replica current and reference drop."""
    names = ["code", "replica_error_pct", "replica_current_ua", "reference_drop_mv", "range_err"]
    runs = bench_runs(out, "trim", ("tt",))
    rows = []
    for current in currents:
        key = ("tt", 0, current)
        if key not in runs:
            raise RecordError(f"trim: no run at tt with IREF at {current:g} uA")
        rows.append([current, *need(read_figures(runs[key]), names, where(*key))])
    return ["iref_ua", *names], rows


def dac_transfer(out):
    runs = bench_runs(out, "dactransfer")
    rows = []
    for corner in CORNERS:
        key = (corner, 0, None)
        if key not in runs:
            raise RecordError(f"dactransfer: no run at {corner}")
        found = {}
        for line in runs[key]:
            match = DAC_LINE.match(line.strip())
            if match:
                found[int(match["code"])] = [float(match[name]) for name in ("vg", "gate", "ohm", "current")]
        if sorted(found) != list(range(32)):
            raise RecordError(f"dactransfer: {corner} printed codes {sorted(found)}, not 0 to 31")
        rows += [[corner, code, *found[code]] for code in range(32)]
    return ["corner", "code", "vg_v", "replica_gate_v", "replica_ohm", "replica_ua"], rows


def if_response(out):
    runs = bench_runs(out, "ifbw")
    rows = []
    for corner in CORNERS:
        key = (corner, 0, None)
        if key not in runs:
            raise RecordError(f"ifbw: no run at {corner}")
        tones = [TONE_LINE.match(line.strip()) for line in runs[key]]
        tones = [match for match in tones if match]
        if len(tones) < 2:
            raise RecordError(f"ifbw: {corner} printed {len(tones)} tones with their gain")
        (width,) = need(read_figures(runs[key]), ["bw_ghz"], where(*key))
        rows += [[corner, float(match["ghz"]), float(match["dbm"]), float(match["gain"]), width] for match in tones]
    return ["corner", "if_ghz", "if_dbm", "gain_db", "bw_ghz"], rows


# LO SWEEPS
LO_FIGURES = ["code", "gain_db", "if_settle_db", "vg_v", "lop_peak_v", "lon_peak_v", "lop_crest_v", "lon_crest_v", "gate_max_v",
              "q1_vce_peak", "q1_vcb_min", "power_mw", "lo_if_dbm", "lo_rf_isolation_db"]
GATE_RATING_V = 1.65
Q1_VCE_LIMIT_V = 1.4


def lo_sweep(out, bench, parameter, values, corners):
    runs = bench_runs(out, bench, corners)
    rows = []
    for corner in corners:
        for value in values:
            key = (corner, 0, value)
            if key not in runs:
                raise RecordError(f"{bench}: no run at {corner} with {parameter} {value:g}")
            rows.append([corner, value, *need(read_figures(runs[key]), LO_FIGURES, where(*key))])
    return ["corner", parameter, *LO_FIGURES], rows


def crossing(points, limit):
    """First level at which a rising figure reaches its limit, interpolated linearly, or None."""
    for (low, below), (high, above) in zip(points, points[1:]):
        if below < limit <= above:
            return low + (high - low) * (limit - below) / (above - below)
    return None


def lo_maximum(header, rows):
    """Lines naming, at each corner, the LO power at which the gate crest or Q1's VCE reaches its limit."""
    column = {name: header.index(name) for name in ("corner", "lo_dbm", "lop_crest_v", "lon_crest_v", "q1_vce_peak")}
    lines = []
    for corner in dict.fromkeys(row[column["corner"]] for row in rows):
        mine = sorted((row for row in rows if row[column["corner"]] == corner), key=lambda row: row[column["lo_dbm"]])
        crest = [(row[column["lo_dbm"]], max(row[column["lop_crest_v"]], row[column["lon_crest_v"]])) for row in mine]
        collector = [(row[column["lo_dbm"]], row[column["q1_vce_peak"]]) for row in mine]
        found = [(level, name) for level, name in ((crossing(crest, GATE_RATING_V), f"gate crest {GATE_RATING_V} V"),
                                                   (crossing(collector, Q1_VCE_LIMIT_V), f"Q1 VCE {Q1_VCE_LIMIT_V} V"))
                 if level is not None]
        if found:
            level, name = min(found)
            lines.append(f"{corner}: LO absolute maximum {level:.2f} dBm, set by the {name}")
        else:
            lines.append(f"{corner}: neither limit reached up to {mine[-1][column['lo_dbm']]:g} dBm")
        if crest[0][1] >= GATE_RATING_V or collector[0][1] >= Q1_VCE_LIMIT_V:
            lines.append(f"{corner}: a limit is already reached at {mine[0][column['lo_dbm']]:g} dBm")
    return lines


# OUTPUT

def csv_text(header, rows, first_line):
    stream = io.StringIO()
    stream.write(f"# {first_line}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(header)
    for row in rows:
        writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    return stream.getvalue()


def copy_touchstone(out, bench, first_line, pattern, folder):
    """Copy each corner's rf_port.s1p, with the record's own first comment line."""
    written = []
    for corner in CORNERS:
        source = Path(out) / "spec" / bench / corner / "rf_port.s1p"
        if not source.is_file():
            raise RecordError(f"{source}: no Touchstone file")
        target = Path(folder) / pattern.format(corner=corner)
        target.write_text(f"! {first_line}\n" + source.read_text())
        written.append(target)
    return written


def numbers(text):
    return [float(word) for word in text.split(",")]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="CSV records of the datasheet from a signoff sim output folder")
    parser.add_argument("record", choices=["gain-code", "chip", "trim", "trim-iref", "dac-transfer", "if-response", "settling",
                                           "lo-frequency", "lo-power"])
    parser.add_argument("out", help="output folder of signoff sim (its --out)")
    parser.add_argument("--target", required=True, help="make target named on the first line")
    parser.add_argument("--output", required=True, help="CSV file to write")
    parser.add_argument("--codes", default="0,4,8,12,16,20,24,28,31")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--irefs", default="47.5,50,52.5", help="IREF values in uA of the trim-iref record")
    parser.add_argument("--lo-ghz", default="55,57,59,61,63,65", help="LO frequencies of the lo-frequency record")
    parser.add_argument("--lo-dbm", default="-6,-3,0,3,4,5,6", help="LO powers of the lo-power record")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the LO records")
    parser.add_argument("--touchstone", help="write each corner's rf_port.s1p beside the CSV under this name, with {corner}")
    options = parser.parse_args(arguments)

    try:
        kind = netlist_kind(options.out)
        if options.record == "gain-code":
            header, rows = gain_code(options.out, [int(word) for word in options.codes.split(",")])
        elif options.record == "chip":
            header, rows = chip(options.out)
        elif options.record == "trim":
            header, rows = trim(options.out, options.samples)
        elif options.record == "dac-transfer":
            header, rows = dac_transfer(options.out)
        elif options.record == "trim-iref":
            header, rows = trim_iref(options.out, [float(word) for word in options.irefs.split(",")])
        elif options.record == "settling":
            header, rows = settling(options.out)
        elif options.record == "lo-frequency":
            header, rows = lo_sweep(options.out, "lofrequency", "lo_ghz", numbers(options.lo_ghz), options.corners.split(","))
        elif options.record == "lo-power":
            header, rows = lo_sweep(options.out, "lopower", "lo_dbm", numbers(options.lo_dbm), options.corners.split(","))
            print("\n".join(lo_maximum(header, rows)))
        else:
            header, rows = if_response(options.out)
        first_line = f"written by make {options.target} (scripts/records.py {options.record}), {kind}"
        text = csv_text(header, rows, first_line)
        if options.touchstone:
            bench = "chip" if options.record == "chip" else "ifbw"
            copy_touchstone(options.out, bench, first_line, options.touchstone, Path(options.output).parent)
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
