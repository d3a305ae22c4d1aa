import argparse
import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (4.6, 3.0)
DPI = 110


class PlotError(ValueError):
    pass


# RECORDS

def read_record(path, columns):
    """Rows of a record CSV, with its comment lines dropped, corner as text and every other column as a number."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such record")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(io.StringIO("\n".join(lines)))
    if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
        raise PlotError(f"{path}: needs columns {', '.join(columns)}")
    rows = []
    for number, entry in enumerate(reader, start=2):
        row = {}
        for name in columns:
            text = entry[name]
            if text is None or text == "":
                raise PlotError(f"{path}: row {number} has no {name}")
            if name == "corner":
                row[name] = text
                continue
            try:
                row[name] = float(text)
            except ValueError:
                raise PlotError(f"{path}: row {number}: {name} '{text}' is not a number") from None
            if not np.isfinite(row[name]):
                raise PlotError(f"{path}: row {number}: {name} is not finite")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def by_corner(rows, x, y):
    """Sorted x and y arrays for each corner present, in the usual corner order."""
    series = {}
    for corner in sorted({row["corner"] for row in rows}, key=lambda name: (CORNERS.index(name) if name in CORNERS else 99, name)):
        chosen = sorted((row[x], row[y]) for row in rows if row["corner"] == corner)
        values = np.array(chosen)
        if len(set(values[:, 0])) != len(values):
            raise PlotError(f"{corner}: {x} repeats")
        series[corner] = (values[:, 0], values[:, 1])
    return series


# COMPRESSION

def input_compression(rf_dbm, if_dbm, small_signal_points=3):
    """Input 1 dB compression point: where gain first falls 1 dB below its mean over the lowest RF powers."""
    order = np.argsort(rf_dbm)
    rf = np.asarray(rf_dbm, dtype=float)[order]
    gain = np.asarray(if_dbm, dtype=float)[order] - rf
    if len(rf) < small_signal_points + 1:
        raise PlotError(f"a compression curve needs more than {small_signal_points} points")
    level = np.mean(gain[:small_signal_points]) - 1.0
    for index in range(small_signal_points, len(rf)):
        if gain[index] <= level:
            share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
            return rf[index - 1] + share * (rf[index] - rf[index - 1])
    raise PlotError(f"the gain stays within 1 dB up to {rf[-1]:g} dBm")


# SETTLING

def settling_time(time, error, band):
    """Time after which the error stays within +-band, interpolated on the last crossing of the band."""
    order = np.argsort(time)
    time = np.asarray(time, dtype=float)[order]
    error = np.abs(np.asarray(error, dtype=float)[order])
    if len(time) < 2:
        raise PlotError("a settling curve needs two points or more")
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise PlotError(f"the error is still beyond {band:g} at the last point")
    share = (error[last] - band) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


# PLOTS

def new_axes(xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_compression(records, output):
    rows = read_record(records / "compression.csv", ["corner", "rf_dbm", "if_dbm"])
    figure, axes = new_axes("RF power (dBm)", "IF power (dBm)")
    for corner, (rf, level) in by_corner(rows, "rf_dbm", "if_dbm").items():
        icp1 = input_compression(rf, level)
        axes.plot(rf, level, color=COLOURS.get(corner), linewidth=1.2, label=f"{corner}, ICP1 {icp1:.1f} dBm")
        axes.plot([icp1], [np.interp(icp1, rf, level)], "o", color=COLOURS.get(corner), markersize=4)
    axes.axvline(-8, color="grey", linewidth=0.8, linestyle="--")
    axes.legend(fontsize=7)
    save(figure, output / "if_power_vs_rf_power.png")


def plot_if_response(records, output):
    rows = read_record(records / "if_response.csv", ["corner", "if_ghz", "gain_db", "bw_ghz"])
    figure, axes = new_axes("IF frequency (GHz)", "conversion gain (dB)")
    for corner, (frequency, gain) in by_corner(rows, "if_ghz", "gain_db").items():
        width = next(row["bw_ghz"] for row in rows if row["corner"] == corner)
        axes.plot(frequency, gain, "o-", color=COLOURS.get(corner), linewidth=1.2, markersize=3,
                  label=f"{corner}, -3 dB at {width:.2f} GHz")
    # The Verilog-A model at its fit of each corner, dashed
    model = read_record(records / "ifgain.csv", ["corner", "if_ghz", "gain_db"])
    for index, (corner, (frequency, gain)) in enumerate(by_corner(model, "if_ghz", "gain_db").items()):
        axes.plot(frequency, gain, "--", color=COLOURS.get(corner), linewidth=0.9, label=None if index else "model")
    axes.set_xscale("log")
    axes.set_xticks([0.5, 1, 2, 4, 8], ["0.5", "1", "2", "4", "8"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.axvline(2, color="grey", linewidth=0.8, linestyle="--")
    axes.legend(fontsize=7)
    save(figure, output / "gain_vs_if_frequency.png")


def plot_gain_code(records, output):
    rows = read_record(records / "gain_code.csv", ["corner", "code", "gain_db"])
    figure, axes = new_axes("trim code", "conversion gain (dB)")
    for corner, (code, gain) in by_corner(rows, "code", "gain_db").items():
        axes.plot(code, gain, "o-", color=COLOURS.get(corner), linewidth=1.2, markersize=3, label=corner)
    trimmed = records / "chip_figures.csv"
    if trimmed.is_file():
        for index, row in enumerate(read_record(trimmed, ["corner", "code", "gain_db"])):
            axes.plot([row["code"]], [row["gain_db"]], "*", color=COLOURS.get(row["corner"]), markersize=9,
                      markeredgecolor="black", markeredgewidth=0.5, label=None if index else "code of the search")
    axes.set_xticks(range(0, 32, 4))
    axes.legend(fontsize=7)
    save(figure, output / "gain_vs_trim_code.png")


def plot_replica_error(records, output):
    rows = read_record(records / "trim_samples.csv", ["corner", "sample", "replica_error_pct", "range_err"])
    figure, axes = new_axes("corner", "replica error (%)")
    corners = [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]
    corners += sorted({row["corner"] for row in rows} - set(corners))
    for position, corner in enumerate(corners):
        chosen = [row for row in rows if row["corner"] == corner]
        spread = np.linspace(-0.15, 0.15, len(chosen))
        for offset, row in zip(spread, chosen):
            marker = "x" if row["range_err"] else "o"
            axes.plot([position + offset], [row["replica_error_pct"]], marker, color=COLOURS.get(corner), markersize=4)
    for limit in (-20, 20):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.plot([], [], "x", color="black", markersize=4, label="RANGE_ERR asserted")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylim(-25, 25)
    save(figure, output / "replica_error_samples.png")


def plot_dac_transfer(records, output):
    rows = read_record(records / "dac_transfer.csv", ["corner", "code", "vg_v", "replica_gate_v"])
    figure, axes = new_axes("trim code", "voltage (V)")
    for corner, (code, vg) in by_corner(rows, "code", "vg_v").items():
        axes.plot(code, vg, color=COLOURS.get(corner), linewidth=1.2, label=f"VG, {corner}")
    for corner, (code, gate) in by_corner(rows, "code", "replica_gate_v").items():
        axes.plot(code, gate, color=COLOURS.get(corner), linewidth=1.2, linestyle="--", label=f"replica gate, {corner}")
    axes.set_xticks(range(0, 32, 4))
    axes.legend(fontsize=6, ncol=2)
    save(figure, output / "dac_transfer.png")


def plot_settling(records, output):
    rows = read_record(records / "settling.csv", ["corner", "ns_after_lo", "from_final_db"])
    figure, axes = new_axes("time after the LO start (ns)", "IF power from its final value (dB)")
    for corner, (time, error) in by_corner(rows, "ns_after_lo", "from_final_db").items():
        settled = settling_time(time, error, 0.1)
        axes.plot(time, error, "o-", color=COLOURS.get(corner), linewidth=1.2, markersize=2.5,
                  label=f"{corner}, within 0.1 dB after {settled:.1f} ns")
    for band in (-0.1, 0.1):
        axes.axhline(band, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(8, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 20)
    axes.set_ylim(-0.6, 0.1)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, output / "if_settling.png")


def read_touchstone(path):
    """Frequencies in GHz and return loss in dB of a one-port Touchstone file."""
    import skrf

    if not path.is_file():
        raise PlotError(f"{path}: no such record")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a damaged file
        raise PlotError(f"{path}: {error}") from None
    if network.nports != 1:
        raise PlotError(f"{path}: {network.nports} ports, not one")
    return network.f / 1e9, -network.s_db[:, 0, 0]


def plot_return_loss(records, output):
    figure, axes = new_axes("RF frequency (GHz)", "RF return loss (dB)")
    for corner in CORNERS:
        frequency, loss = read_touchstone(records / f"rf_port_sweep_{corner}.s1p")
        axes.plot(frequency, loss, "o-", color=COLOURS[corner], linewidth=1.2, markersize=3, label=f"{corner}, -40 dBm tones")
        frequency, loss = read_touchstone(records / f"rf_port_{corner}.s1p")
        axes.plot(frequency, loss, "*", color=COLOURS[corner], markersize=9, markeredgecolor="black", markeredgewidth=0.5,
                  label="-30 dBm, chip" if corner == CORNERS[0] else None)
    axes.axhline(10, color="grey", linewidth=0.8, linestyle="--")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    save(figure, output / "rf_return_loss.png")


def plot_gain_against(rows, column, label, nominal, path):
    """Gain of each corner against one swept LO setting, with the nominal setting dashed."""
    figure, axes = new_axes(label, "conversion gain (dB)")
    for corner, (setting, gain) in by_corner(rows, column, "gain_db").items():
        axes.plot(setting, gain, "o-", color=COLOURS.get(corner), linewidth=1.2, markersize=3, label=corner)
    axes.axvline(nominal, color="grey", linewidth=0.8, linestyle="--")
    axes.legend(fontsize=7)
    save(figure, path)


def plot_lo_frequency(records, output):
    rows = read_record(records / "lo_frequency.csv", ["corner", "lo_ghz", "gain_db"])
    plot_gain_against(rows, "lo_ghz", "LO frequency (GHz), RF 1 GHz above", 59, output / "gain_vs_lo_frequency.png")


def plot_lo_power(records, output):
    rows = read_record(records / "lo_power.csv", ["corner", "lo_dbm", "gain_db", "lop_crest_v", "lon_crest_v", "q1_vce_peak"])
    for row in rows:
        row["crest_v"] = max(row["lop_crest_v"], row["lon_crest_v"])
    plot_gain_against(rows, "lo_dbm", "LO power (dBm)", 0, output / "gain_vs_lo_power.png")

    # Gate crest solid and Q1's peak VCE dashed, each with its limit in grey
    figure, axes = new_axes("LO power (dBm)", "voltage (V)")
    for corner, (level, crest) in by_corner(rows, "lo_dbm", "crest_v").items():
        axes.plot(level, crest, "o-", color=COLOURS.get(corner), linewidth=1.2, markersize=3, label=f"gate crest, {corner}")
    for corner, (level, collector) in by_corner(rows, "lo_dbm", "q1_vce_peak").items():
        axes.plot(level, collector, "s--", color=COLOURS.get(corner), linewidth=1.0, markersize=3, label=f"Q1 VCE, {corner}")
    axes.axhline(1.65, color="grey", linewidth=0.8, linestyle="-")
    axes.axhline(1.4, color="grey", linewidth=0.8, linestyle="--")
    axes.legend(fontsize=6, ncol=2)
    save(figure, output / "lo_limits_vs_lo_power.png")


PLOTS = {
    "compression": plot_compression,
    "if-response": plot_if_response,
    "gain-code": plot_gain_code,
    "replica-error": plot_replica_error,
    "dac-transfer": plot_dac_transfer,
    "return-loss": plot_return_loss,
    "settling": plot_settling,
    "lo-frequency": plot_lo_frequency,
    "lo-power": plot_lo_power,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the committed records")
    parser.add_argument("plots", nargs="*", help=f"plots to make, of {', '.join(PLOTS)}; all when none is named")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--output", default="doc")
    options = parser.parse_args(arguments)

    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    failed = False
    for name in options.plots or PLOTS:
        try:
            PLOTS[name](Path(options.records), Path(options.output))
        except (PlotError, OSError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
