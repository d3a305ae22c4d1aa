import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_fit
from noise_bench import code_bits, run_ngspice, search_code, signoff_environment, write_deck
from vmix_measure import MeasureError, bandwidth, dbm, if_power_dbm, isolation_db, read_wrdata, tone

RF_HZ = 60e9
LO_HZ = 59e9
IF_HZ = 1e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 100.0
LO_PEAK = math.sqrt(2 * SOURCE_OHMS * 1e-3)        # 0 dBm into a matched 50 ohm port
STOP_MARGIN = 10e-12                               # runs stop past the last window, which a rounded stop time would clip
TONE_IF_HZ = (0.5e9, 1e9, 2e9, 3e9, 4e9, 5e9)
TONE_DBM = -40.0

IMPEDANCE_LINE = re.compile(r"^frozen phase (\d+) impedance (\S+) (\S+) ohm\s*$", re.MULTILINE)
RESPONSE_LINE = re.compile(r"^ac pin response (\S+) (\S+) dB\s*$", re.MULTILINE)
PIN_GAIN_LINE = re.compile(r"^ac pin gain (\S+) dB\s*$", re.MULTILINE)
PIN_GAIN_200_LINE = re.compile(r"^ac pin gain 200 ohm (\S+) dB\s*$", re.MULTILINE)


# STEPPED SOURCES

def emf_peak(available_dbm, ohms=SOURCE_OHMS):
    """Peak EMF of a source of the given resistance that makes the available power."""
    return 2.0 * math.sqrt(2.0 * ohms * 1e-3 * 10 ** (available_dbm / 10.0))


def staircase(values, first, dwell, window, ramp=50e-12):
    """PWL points holding each value for its dwell, and the IF window at the end of each dwell.

    The first value is held for `first` seconds, every later one for `dwell`. Each change takes `ramp`.
    """
    if not values:
        raise MeasureError("a staircase needs at least one value")
    if window > min(first, dwell) - ramp:
        raise MeasureError("the IF window does not fit in a step")
    points, windows, start = [(0.0, values[0])], [], 0.0
    for index, value in enumerate(values):
        length = first if index == 0 else dwell
        if index:
            points.append((start + ramp, value))
        stop = start + length
        points.append((stop, value))
        windows.append((stop - window, stop))
        start = stop
    return points, windows


def pwl_line(name, node, points):
    body = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"{name} {node} 0 PWL({body})"


# FROZEN-LO SOURCE IMPEDANCE

def source_impedance(text, phases=8):
    """IF impedance of one drain: the mean of the frozen phases' admittances, inverted.

    Over a whole LO period each drain sees its FET on and off in turn, so the IF sees the mean
    conductance of the channel, not that of any one phase.
    """
    found = {}
    for match in IMPEDANCE_LINE.finditer(text):
        try:
            found[int(match[1])] = complex(float(match[2]), float(match[3]))
        except ValueError:
            raise MeasureError(f"not a number in '{match[0].strip()}'") from None
    if sorted(found) != list(range(phases)):
        raise MeasureError(f"the impedance deck printed phases {sorted(found)}, not 0 to {phases - 1}")
    values = np.array([found[k] for k in range(phases)])
    if not np.all(np.isfinite(values)) or np.any(values.real <= 0):
        raise MeasureError("a frozen phase's impedance is not finite or has no positive real part")
    return complex(1.0 / np.mean(1.0 / values))


def source_network(impedance, frequency=IF_HZ):
    """Lines of a parallel R and C (or L) a side, from one drain's impedance."""
    admittance = 1.0 / impedance
    if admittance.real <= 0:
        raise MeasureError(f"the drain impedance {impedance:.4g} has no positive conductance")
    omega = 2 * math.pi * frequency
    lines = [f"RSP srcp inp {1 / admittance.real:.6g}", f"RSN srcn inn {1 / admittance.real:.6g}"]
    if admittance.imag > 0:
        capacitance = admittance.imag / omega
        lines += [f"CSP srcp inp {capacitance:.6g}", f"CSN srcn inn {capacitance:.6g}"]
    elif admittance.imag < 0:
        inductance = -1.0 / (omega * admittance.imag)
        lines += [f"LSP srcp inp {inductance:.6g}", f"LSN srcn inn {inductance:.6g}"]
    return lines


# SMALL-SIGNAL IF AMPLIFIER

def ac_results(text):
    """IF response from the amplifier's pins (frequency, dB), pin gain into 100 ohm and into 200 ohm."""
    try:
        response = sorted((float(match[1]), float(match[2])) for match in RESPONSE_LINE.finditer(text))
        pin = [float(match[1]) for match in PIN_GAIN_LINE.finditer(text)]
        pin_200 = [float(match[1]) for match in PIN_GAIN_200_LINE.finditer(text)]
    except ValueError:
        raise MeasureError("a small-signal line of the IF amplifier deck is not a number") from None
    if len(response) < 4 or len(pin) != 1 or len(pin_200) != 1:
        raise MeasureError("the IF amplifier deck printed no complete small-signal results")
    frequencies, gains = (np.array(column) for column in zip(*response))
    if not (np.all(np.isfinite(gains)) and math.isfinite(pin[0]) and math.isfinite(pin_200[0])):
        raise MeasureError("a small-signal gain of the IF amplifier is not finite")
    return frequencies, gains, pin[0], pin_200[0]


# WINDOWS

def window_peak(wave, positive, negative, frequency, window):
    values = wave[positive] - (wave[negative] if negative else 0.0)
    return abs(tone(wave["time"], values, frequency, *window))


def window_means(wave, name, window):
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    return float(np.mean(wave[name][inside]))


def window_half_swing(wave, name, window):
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    return float(np.ptp(wave[name][inside]) / 2)


# RUNS

class Bench:
    def __init__(self, root, folder, header, netlist):
        self.root, self.folder, self.header, self.netlist = root, folder, header, netlist

    def run(self, deck, name, extra=(), with_cells=True):
        target = self.folder / f"{name}.sp"
        if with_cells:
            write_deck(self.root / deck, target, self.root, self.header, self.netlist, extra)
        else:
            lines = (self.root / deck).read_text().splitlines()
            body = [line for line in lines[1:] if line.strip().lower() != ".end"]
            target.write_text("\n".join([lines[0], *body, *extra, ".end"]) + "\n")
        return run_ngspice(target, self.folder)


def run_chain(bench, code, levels, first, dwell, window):
    emfs = [emf_peak(level) for level in levels]
    points, windows = staircase(emfs, first, dwell, window)
    extra = [code_bits(code), f".param t_chain_stop={windows[-1][1] + STOP_MARGIN:.9e}", ".csparam t_chain_stop={t_chain_stop}",
             pwl_line("VRFSTEP", "rfstep", points)]
    bench.run("benches/model_chain.sp", "chain", extra)
    wave = read_wrdata(bench.folder / "chain.dat", ["v(ifp)", "v(ifn)", "v(rf)", "v(xtop.d1)", "v(xtop.d2)", "v(xtop.lop)", "v(xtop.lon)", "v(xtop.vg)", "i(vdd)"])
    rows = []
    for level, emf, span in zip(levels, emfs, windows):
        if_dbm = if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], IF_HZ, *span, LOAD_OHMS)
        rows.append({"rf_dbm": level, "port_peak_v": emf / 2, "drain_peak_v": window_peak(wave, "v(xtop.d1)", "v(xtop.d2)", IF_HZ, span),
                     "if_dbm": if_dbm, "gain_db": if_dbm - level})
    first_window = windows[0]
    summary = {
        "lo_rf_isolation_db": isolation_db(wave["time"], wave["v(rf)"], LO_HZ, *first_window, 0.0),
        "gate_peak_v": 0.5 * (window_peak(wave, "v(xtop.lop)", None, LO_HZ, first_window) + window_peak(wave, "v(xtop.lon)", None, LO_HZ, first_window)),
        "lop_peak_v": window_half_swing(wave, "v(xtop.lop)", first_window),
        "lon_peak_v": window_half_swing(wave, "v(xtop.lon)", first_window),
        "vg_v": window_means(wave, "v(xtop.vg)", first_window),
        "supply_ma": -1e3 * window_means(wave, "i(vdd)", first_window),
    }
    return rows, summary


def tone_sources(frequencies, level_dbm, node="rfsource"):
    """Sine sources in series from node to ground, one a tone at the given available power each."""
    lines, top = [], node
    for index, frequency in enumerate(frequencies, start=1):
        bottom = "0" if index == len(frequencies) else f"tone{index}"
        lines.append(f"VT{index} {top} {bottom} SIN(0 {emf_peak(level_dbm):.6e} {frequency:.9e} 0)")
        top = bottom
    return lines


def run_tones(bench, code, if_frequencies, level_dbm, settle, window):
    """Weak RF tones at LO + each IF: the mixer's response at the amplifier pins and the chain's at the load.

    Each row holds the response in the window after `settle` and in the window just before it.
    Returns the rows and the gates' mean peak at the LO in the window after `settle`.
    """
    extra = [code_bits(code), f".param t_tones_stop={settle + window + STOP_MARGIN:.9e}", ".csparam t_tones_stop={t_tones_stop}",
             *tone_sources([LO_HZ + frequency for frequency in if_frequencies], level_dbm)]
    bench.run("benches/model_tones.sp", "tones", extra)
    wave = read_wrdata(bench.folder / "tones.dat", ["v(ifp)", "v(ifn)", "v(xtop.d1)", "v(xtop.d2)", "v(xtop.lop)", "v(xtop.lon)"])
    port_peak = emf_peak(level_dbm) / 2
    rows = []
    for frequency in if_frequencies:
        row = {"if_hz": frequency}
        for key, span in (("", (settle, settle + window)), ("early_", (settle - window, settle))):
            drain = window_peak(wave, "v(xtop.d1)", "v(xtop.d2)", frequency, span)
            row[key + "mixer_db"] = 20 * math.log10(drain / port_peak)
            row[key + "chain_db"] = if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], frequency, *span, LOAD_OHMS) - level_dbm
        rows.append(row)
    span = (settle, settle + window)
    gate_peak = 0.5 * (window_peak(wave, "v(xtop.lop)", None, LO_HZ, span) + window_peak(wave, "v(xtop.lon)", None, LO_HZ, span))
    return rows, gate_peak


def relative_db(frequencies, responses, reference_hz=IF_HZ):
    """A response less its value at the reference frequency."""
    frequencies, responses = np.asarray(frequencies, dtype=float), np.asarray(responses, dtype=float)
    at_reference = np.isclose(frequencies, reference_hz, rtol=1e-9, atol=0.0)
    if not np.any(at_reference):
        raise MeasureError(f"no response at {reference_hz:g} Hz to refer to")
    return responses - responses[at_reference][0]


def run_ifamp(bench, network, amplitudes, first, dwell, window):
    points, windows = staircase(amplitudes, first, dwell, window)
    extra = [f".param t_ifamp_stop={windows[-1][1] + STOP_MARGIN:.9e}", ".csparam t_ifamp_stop={t_ifamp_stop}", pwl_line("VIFSTEP", "ifstep", points), *network]
    text = bench.run("benches/model_ifamp.sp", "ifamp", extra)
    frequencies, response, pin_db, pin_200_db = ac_results(text)
    wave = read_wrdata(bench.folder / "ifamp.dat", ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xamp.emitp1)", "v(xamp.emitn1)"])
    rows = []
    for amplitude, span in zip(amplitudes, windows):
        rows.append({"source_peak_v": amplitude, "input_peak_v": window_peak(wave, "v(inp)", "v(inn)", IF_HZ, span),
                     "output_peak_v": window_peak(wave, "v(outp)", "v(outn)", IF_HZ, span),
                     "emitter_mv": 1e3 * 0.5 * (window_means(wave, "v(xamp.emitp1)", span) + window_means(wave, "v(xamp.emitn1)", span))})
    return rows, frequencies, response, pin_db, pin_200_db


def compile_model(root, folder):
    openvaf = shutil.which("openvaf")
    if not openvaf:
        raise MeasureError("openvaf is not on the PATH")
    target = folder / "vmix.osdi"
    result = subprocess.run([openvaf, str(root / "model" / "vmix.va"), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on model/vmix.va: {result.stdout.strip()} {result.stderr.strip()}")
    return target


def instance_line(params):
    return "NMIX rf lo ifp ifn vmix_model " + " ".join(f"{name}={value:.8g}" for name, value in params.items())


def run_model(bench, params, levels, first=1.5e-9, dwell=1.5e-9, window=1e-9, rf_hz=RF_HZ, name="model", isolation=True):
    """The compiled model in ngspice over a staircase of RF levels; gain and the LO at the RF port per level."""
    emfs = [emf_peak(level) for level in levels]
    points, windows = staircase(emfs, first, dwell, window)
    extra = [instance_line(params), f".param rf_hz={rf_hz:.8g}", f".param t_sweep_stop={windows[-1][1] + STOP_MARGIN:.9e}",
             ".csparam t_sweep_stop={t_sweep_stop}", pwl_line("VRFSTEP", "rfstep", points)]
    bench.run("benches/model_sweep.sp", name, extra, with_cells=False)
    wave = read_wrdata(bench.folder / "model.dat", ["v(ifp)", "v(ifn)", "v(rf)"])
    if_hz = abs(rf_hz - LO_HZ)
    rows = []
    for level, span in zip(levels, windows):
        if_dbm = if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], if_hz, *span, LOAD_OHMS)
        row = {"rf_dbm": level, "if_dbm": if_dbm, "gain_db": if_dbm - level}
        if isolation:
            row["lo_rf_isolation_db"] = isolation_db(wave["time"], wave["v(rf)"], LO_HZ, *span, 0.0)
        rows.append(row)
    return rows


def whole_window(if_hz, least=1e-9):
    """Shortest window of whole IF periods that is at least `least` long."""
    return math.ceil(least * if_hz - 1e-9) / if_hz


def level_gain(rows, level):
    for row in rows:
        if abs(row["rf_dbm"] - level) < 1e-9:
            return row["gain_db"]
    raise MeasureError(f"no run at {level:g} dBm")


def write_csv(path, rows):
    names = list(rows[0])
    lines = [",".join(names)] + [",".join(f"{row[name]:.6g}" for name in names) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def parse_levels(text):
    try:
        levels = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers") from None
    if len(levels) != len(set(levels)):
        raise argparse.ArgumentTypeError(f"'{text}' repeats a level")
    return levels


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Block runs at the searched code, the model's fit and its Verilog-A runs")
    parser.add_argument("--search", default="benches/code_search.sp")
    parser.add_argument("--rf-dbm", type=float, default=-30.0, help="level of the chain run and of gain_db")
    parser.add_argument("--chain-levels", type=parse_levels, default=parse_levels("-10,-6,-3,0,2"),
                        help="further RF levels of the chain run, dBm")
    parser.add_argument("--settle", type=float, default=8e-9, help="LO settling before the first IF window, as in the chip bench, s")
    parser.add_argument("--dwell", type=float, default=1.5e-9, help="length of every later RF step, s")
    parser.add_argument("--if-amplitudes", type=parse_levels,
                        default=parse_levels("0.005,0.025,0.05,0.075,0.1,0.125,0.15,0.175,0.2,0.25,0.3"),
                        help="peak EMF a side of the IF amplifier's source, V")
    parser.add_argument("--if-dwell", type=float, default=5e-9, help="length of every IF amplifier step after the first, s")
    parser.add_argument("--model-levels", default="-40:4:1", help="first:last:step of the model's RF sweep, dBm")
    options = parser.parse_args(arguments)

    try:
        folder, header, netlist = signoff_environment()
        root = Path.cwd()
        bench = Bench(root, folder, header, netlist)

        # SEARCH
        code = search_code(bench.run(options.search, "search"))
        print(f"code = {code}")

        # CHAIN AT THE CODE
        # The longest run goes on beside the block runs below, which do not need it: two ngspice
        # runs at once, each on one thread.
        levels = [options.rf_dbm] + [level for level in options.chain_levels if level != options.rf_dbm]
        with ThreadPoolExecutor(max_workers=1) as beside:
            chain_run = beside.submit(run_chain, bench, code, levels, options.settle + 1e-9, options.dwell, 1e-9)

            # MIXER RESPONSE OVER THE IF BAND
            # A separate run, so the weak tones never share a window with the -30 dBm chain run
            tones, tone_gate_peak = run_tones(bench, code, TONE_IF_HZ, TONE_DBM, 3e-9, 2e-9)
            write_csv(folder / "tone_response.csv", tones)

            # DRAIN SOURCE IMPEDANCE
            # At the gate swing of the tones run, whose weak RF leaves the LO as in the chain
            text = bench.run("benches/model_zsource.sp", "zsource", [code_bits(code), f".param lo_peak={tone_gate_peak:.6g}"])
            drain_z = source_impedance(text)

            # IF AMPLIFIER
            amplifier_rows, frequencies, response, pin_db, pin_200_db = run_ifamp(
                bench, source_network(drain_z), options.if_amplitudes, 8e-9, options.if_dwell, 2e-9)
            write_csv(folder / "ifamp_levels.csv", amplifier_rows)
            r_out = model_fit.output_resistance(pin_db, pin_200_db)

            chain, summary = chain_run.result()
        write_csv(folder / "chain_levels.csv", chain)
        chain_gain = level_gain(chain, options.rf_dbm)

        # FIT
        mixer = model_fit.fit_compression([row["port_peak_v"] for row in chain], [row["drain_peak_v"] for row in chain])
        open_scale = (LOAD_OHMS + r_out) / LOAD_OHMS
        amplifier = model_fit.fit_compression([row["input_peak_v"] for row in amplifier_rows],
                                              [open_scale * row["output_peak_v"] for row in amplifier_rows])
        tone_hz = [row["if_hz"] for row in tones]
        pole_drain, drain_pole_error = model_fit.fit_pole(tone_hz, [row["mixer_db"] for row in tones], IF_HZ)
        in_band = frequencies <= max(tone_hz) * (1 + 1e-9)
        # The input coil's resonance with Cin lifts the amplifier's response slightly up to the
        # top tone, so the amplifier is taken as flat there and its rise printed as the misfit.
        pole_out, out_pole_error = model_fit.fit_pole(frequencies[in_band], response[in_band], IF_HZ, flat_if_rising=True)
        params = {"r_rf": SOURCE_OHMS, "r_lo": SOURCE_OHMS, "lo_peak": LO_PEAK}
        params.update(model_fit.model_parameters(mixer, amplifier, pole_drain, pole_out, r_out, summary["lo_rf_isolation_db"], IF_HZ))
        (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

        # MODEL RUNS
        compile_model(root, folder)
        for row in tones:
            window = whole_window(row["if_hz"])
            row["model_db"] = run_model(bench, params, [TONE_DBM], first=window + 1e-9, dwell=window + 1e-9, window=window,
                                        rf_hz=LO_HZ + row["if_hz"], name="tone_model", isolation=False)[0]["gain_db"]
        chain_relative = relative_db(tone_hz, [row["chain_db"] for row in tones])
        model_relative = relative_db(tone_hz, [row["model_db"] for row in tones])
        chain_bw = bandwidth(tone_hz, chain_relative, IF_HZ)
        model_bw = bandwidth(tone_hz, model_relative, IF_HZ)
        checked = np.asarray(tone_hz) <= 4e9 * (1 + 1e-9)
        response_error = float(np.max(np.abs(model_relative - chain_relative)[checked]))
        first, last, step = (float(word) for word in options.model_levels.split(":"))
        model_levels = list(np.round(np.arange(first, last + step / 2, step), 6))
        if options.rf_dbm not in model_levels:
            raise MeasureError(f"the model sweep does not hold {options.rf_dbm:g} dBm")
        sweep = run_model(bench, params, model_levels)
        write_csv(folder / "model_sweep.csv", sweep)
        model_gain = level_gain(sweep, options.rf_dbm)
        icp1 = model_fit.sweep_icp1([row["rf_dbm"] for row in sweep], [row["gain_db"] for row in sweep])
        chain_icp1 = None
        try:
            chain_icp1 = model_fit.sweep_icp1([row["rf_dbm"] for row in chain], [row["gain_db"] for row in chain])
        except MeasureError:
            pass
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # BLOCK RESULTS
    print(f"vg_v = {summary['vg_v']:.5f}")
    print(f"gate_peak_v = {summary['gate_peak_v']:.4f}")
    print(f"tones_gate_peak_v = {tone_gate_peak:.4f}")
    print(f"lop_peak_v = {summary['lop_peak_v']:.4f}")
    print(f"lon_peak_v = {summary['lon_peak_v']:.4f}")
    print(f"chain_supply_ma = {summary['supply_ma']:.3f}")
    print(f"drain_impedance_ohm = {drain_z.real:.3f}")
    print(f"drain_reactance_ohm = {drain_z.imag:.3f}")
    print(f"mixer_gain_db = {20 * math.log10(mixer['gain']):.4f}")
    print(f"mixer_icp1_dbm = {dbm(model_fit.stage_icp1(mixer), SOURCE_OHMS):.3f}")
    print(f"mixer_fit_error_db = {mixer['rms_error_db']:.4f}")
    print(f"ifamp_pin_gain_db = {pin_db:.4f}")
    print(f"ifamp_fit_gain_db = {20 * math.log10(amplifier['gain'] / open_scale):.4f}")
    print(f"ifamp_input_cp1_mv = {1e3 * model_fit.stage_icp1(amplifier):.2f}")
    print(f"ifamp_fit_error_db = {amplifier['rms_error_db']:.4f}")
    print(f"ifamp_rout_ohm = {r_out:.2f}")
    print(f"pole_drain_ghz = {pole_drain / 1e9:.3f}")
    print(f"pole_drain_fit_error_db = {drain_pole_error:.4f}")
    print(f"pole_out_ghz = {pole_out / 1e9:.3f}")
    print(f"pole_out_fit_error_db = {out_pole_error:.4f}")
    for row, chain_db, model_db in zip(tones, chain_relative, model_relative):
        print(f"tone at {row['if_hz'] / 1e9:g} GHz: mixer {row['mixer_db']:.3f} dB (earlier window {row['early_mixer_db']:.3f}), "
              f"chain {row['chain_db']:.3f} dB (earlier window {row['early_chain_db']:.3f}), "
              f"chain {chain_db:+.3f} dB and model {model_db:+.3f} dB from 1 GHz")
    for row in chain:
        print(f"chain at {row['rf_dbm']:g} dBm: drain {1e3 * row['drain_peak_v']:.3f} mV peak, gain {row['gain_db']:.3f} dB")
    for row in amplifier_rows:
        print(f"IF amplifier at {1e3 * row['input_peak_v']:.2f} mV peak in: {1e3 * row['output_peak_v']:.2f} mV peak out, emitters {row['emitter_mv']:.2f} mV")
    if chain_icp1 is not None:
        print(f"chain_icp1_dbm = {chain_icp1:.3f}")

    # MODEL AGAINST THE CHAIN
    print(f"chain_lo_rf_isolation_db = {summary['lo_rf_isolation_db']:.3f}")
    print(f"model_lo_rf_isolation_db = {next(row['lo_rf_isolation_db'] for row in sweep if row['rf_dbm'] == options.rf_dbm):.3f}")
    print(f"predicted_gain_db = {model_fit.predicted_gain_db(mixer, amplifier, r_out, options.rf_dbm):.4f}")
    print(f"chain_gain_db = {chain_gain:.4f}")
    print(f"gain_db = {model_gain:.4f}")
    print(f"icp1_dbm = {icp1:.3f}")
    print(f"chain_bw_ghz = {chain_bw / 1e9:.4f}")
    print(f"model_bw_ghz = {model_bw / 1e9:.4f}")
    print(f"ifresp_error_db = {response_error:.4f}")
    print(f"gain_error_db = {model_gain - chain_gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
