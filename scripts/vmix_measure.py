import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# WAVEFORMS

def vector_names(path):
    """Names in the header line of an ngspice wrdata file, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    with path.open(errors="replace") as stream:
        header = stream.readline().split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a header of vector names")
    return header


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a header of vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    columns = {"time": time[keep]}
    for name in names:
        columns[name] = table[keep, header.index(name)]
    return columns


# TIMING

PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)\s*$", re.IGNORECASE)


SUM_TERM = re.compile(r"\s*([+-]?)\s*([A-Za-z_]\w*|[0-9.]+(?:[eE][+-]?[0-9]+)?)\s*")


def timing_value(text, times):
    """A plain number of seconds, or a braced sum of numbers and earlier times such as {t_rf + 8e-9}."""
    if not (text.startswith("{") and text.endswith("}")):
        return float(text)
    body, total, position = text[1:-1], 0.0, 0
    while position < len(body):
        match = SUM_TERM.match(body, position)
        if not match or match.end() == position or (position and not match[1]):
            raise ValueError(text)
        term = match[2]
        value = times[term.lower()] if term[0].isalpha() or term[0] == "_" else float(term)
        total += -value if match[1] == "-" else value
        position = match.end()
    return total


def read_timing(path):
    """Times of a deck's include file, from lines '.param name=seconds' or '.param name={t_rf + 8e-9}'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such timing file")
    times = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = PARAM_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = timing_value(match[2], times)
        except KeyError as name:
            raise MeasureError(f"{path}:{number}: {name} is not defined above") from None
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{match[2]}' is not a plain number of seconds or a sum of them") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {match[1]} is {value}")
        times[match[1].lower()] = value
    if not times:
        raise MeasureError(f"{path}: no .param lines")
    return times


def resolve_time(value, times):
    """A number of seconds, or the name of a time in the timing file."""
    try:
        return float(value)
    except ValueError:
        pass
    if value.lower() not in times:
        raise MeasureError(f"no time named {value} in the timing file")
    return times[value.lower()]


# TONES

def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of one tone, by a DFT over a window that holds whole periods of it."""
    periods = (stop - start) * frequency
    if stop <= start or abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    span = time[-1] - time[0]
    slack = 1e-6 * span
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"the waveform runs {time[0]:g} to {time[-1]:g} s and does not cover the window {start:g} to {stop:g} s")

    # Uniform resampling, at least 32 points a period and never coarser than the simulator's finest step
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"only {np.count_nonzero(inside)} time points fall in the window {start:g} to {stop:g} s")
    count = int(max(32 * round(periods), 4 * np.count_nonzero(inside), 1024))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def dbm(peak_volts, ohms):
    """Power of a sine of the given peak voltage across a resistance, in dBm."""
    power = abs(peak_volts) ** 2 / (2.0 * ohms)
    if power <= 0:
        raise MeasureError("a tone of zero amplitude has no power in dBm")
    return 10.0 * math.log10(power / 1e-3)


def if_power_dbm(time, positive, negative, frequency, start, stop, load_ohms=100.0):
    """IF power delivered into a differential load."""
    return dbm(tone(time, positive - negative, frequency, start, stop), load_ohms)


def window_series(time, positive, negative, frequency, start, stop, count, load_ohms=100.0):
    """IF power in the window and in the count windows of equal length just before it, earliest first."""
    length = stop - start
    return [(start - k * length, if_power_dbm(time, positive, negative, frequency, start - k * length, stop - k * length, load_ohms))
            for k in range(count, -1, -1)]


def window_mean(time, values, start, stop):
    """Time average over a window, by the trapezoidal rule on the simulator's own points."""
    if stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    slack = 1e-6 * (time[-1] - time[0])
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"the waveform runs {time[0]:g} to {time[-1]:g} s and does not cover the window {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def isolation_db(time, port_volts, lo_frequency, start, stop, lo_dbm, port_ohms=50.0):
    """LO input power less the LO power that leaves the RF port into its source resistance."""
    return lo_dbm - dbm(tone(time, port_volts, lo_frequency, start, stop), port_ohms)


# BANDWIDTH

def bandwidth(frequencies, responses_db, reference_below):
    """Frequency where the response first falls 3 dB below its peak at or under reference_below."""
    order = np.argsort(frequencies)
    frequencies = np.asarray(frequencies, dtype=float)[order]
    responses = np.asarray(responses_db, dtype=float)[order]
    if len(frequencies) < 2 or len(set(frequencies)) != len(frequencies):
        raise MeasureError("a bandwidth needs two or more distinct tones")
    if not np.all(np.isfinite(responses)):
        raise MeasureError("a tone's response is not finite")
    passband = frequencies <= reference_below
    if not np.any(passband):
        raise MeasureError(f"no tone at or below {reference_below:g} Hz to take the reference from")
    peak = int(np.argmax(np.where(passband, responses, -np.inf)))
    level = responses[peak] - 3.0
    for index in range(peak + 1, len(frequencies)):
        if responses[index] < level:
            above, below = responses[index - 1], responses[index]
            share = (above - level) / (above - below)
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(low + share * (high - low))
    raise MeasureError(f"the response stays within 3 dB up to the highest tone, {frequencies[-1]:g} Hz")


# PORT REFLECTION

def reflection(time, port_volts, source_volts, frequency, start, stop, source_ohms=50.0, reference_ohms=50.0):
    """Reflection coefficient of a port driven by a source EMF through a series resistance.

    Incident and reflected waves come from the port's voltage and current at one tone, so a port
    that converts part of the power to other frequencies is still read at the tone alone.
    """
    volts = tone(time, port_volts, frequency, start, stop)
    current = (tone(time, source_volts, frequency, start, stop) - volts) / source_ohms
    incident = volts + reference_ohms * current
    if abs(incident) == 0:
        raise MeasureError(f"no incident wave at {frequency:g} Hz")
    return (volts - reference_ohms * current) / incident


def return_loss_db(gamma):
    if abs(gamma) == 0:
        raise MeasureError("a port without reflection has no finite return loss")
    return -20.0 * math.log10(abs(gamma))


def write_touchstone(path, frequencies, gammas, reference_ohms=50.0, comments=()):
    """One-port Touchstone file of reflection coefficients, real and imaginary parts, frequency in GHz."""
    lines = [f"! {comment}" for comment in comments]
    lines.append(f"# GHz S RI R {reference_ohms:g}")
    for frequency, gamma in sorted(zip(frequencies, gammas), key=lambda pair: pair[0]):
        lines.append(f"{frequency / 1e9:.6g} {gamma.real:.6f} {gamma.imag:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")
