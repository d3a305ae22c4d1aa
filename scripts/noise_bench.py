import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from noise_figure import frozen_noise, ssb_noise_figure
from noise_groups import GROUPS, core_nets, group_powers
from vmix_measure import MeasureError, if_power_dbm, read_wrdata

INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def flatten(path, root, depth=0):
    """Lines of a deck with its relative includes inlined and $ROOT replaced, as signoff prepares a deck."""
    if depth > 8:
        raise MeasureError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck or include file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        match = INCLUDE_LINE.match(line)
        if match and not Path(match[1]).is_absolute():
            lines += flatten((path.parent / match[1]).resolve(), root, depth + 1)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def write_deck(source, target, root, header, netlist, extra=()):
    """The deck's title line, then the corner's header and cells, then the deck and any extra lines."""
    lines = flatten(source, root)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    target.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *extra, ".end"]) + "\n")


def run_ngspice(deck, folder):
    """Runs a deck in batch mode and returns what it printed; a failed run raises.

    Messages go to their own file, because ngspice writes notes to stderr in the middle of
    an echoed line, which then no longer reads as a figure.
    """
    log, messages = deck.with_suffix(".log"), deck.with_suffix(".err")
    with log.open("w") as output, messages.open("w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in (text + "\n" + messages.read_text(errors="replace")).splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise MeasureError(f"{deck.name}: '{line.strip()}', see {log} and {messages}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match[1]] = match[2]
    return found


def search_code(text):
    """Final code of a finished search, from the search deck's printed figures."""
    printed = figures(text)
    try:
        done = float(printed["done"])
        code = float(printed["code"])
    except (KeyError, ValueError):
        raise MeasureError("the search deck printed no done flag or code") from None
    if done != 1:
        raise MeasureError("the search did not finish before the LO start")
    if code != int(code) or not 0 <= code <= 31:
        raise MeasureError(f"the search ended at code {code}")
    return int(code)


def code_bits(code):
    return ".param " + " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(4, -1, -1))


def signoff_environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim search, then the frozen-LO noise estimate at the code it found")
    parser.add_argument("--search", default="benches/code_search.sp")
    parser.add_argument("--noise", default="benches/noise.sp")
    parser.add_argument("--start", type=float, required=True, help="IF window of the conversion run, start, s")
    parser.add_argument("--stop", type=float, required=True, help="IF window of the conversion run, stop, s")
    parser.add_argument("--rf-dbm", type=float, required=True, help="available RF power of the conversion run")
    parser.add_argument("--phases", type=int, default=8)
    options = parser.parse_args(arguments)

    try:
        folder, header, netlist = signoff_environment()
        root = Path.cwd()

        # SEARCH
        write_deck(root / options.search, folder / "search.sp", root, header, netlist)
        code = search_code(run_ngspice(folder / "search.sp", folder))
        print(f"code = {code}")

        # FROZEN LO AT THAT CODE
        write_deck(root / options.noise, folder / "noise.sp", root, header, netlist, [code_bits(code)])
        noise_text = run_ngspice(folder / "noise.sp", folder)
        wave = read_wrdata(folder / "noisegain.dat", ["v(ifp)", "v(ifn)"])
        gain_db = if_power_dbm(wave["time"], wave["v(ifp)"], wave["v(ifn)"], 1e9, options.start, options.stop) - options.rf_dbm
        noise = frozen_noise(noise_text, options.phases)

        # CONTRIBUTIONS BY DEVICE GROUP
        contributions = []
        for phase in range(options.phases):
            path = folder / f"contributions_{phase}.txt"
            if not path.is_file():
                raise MeasureError(f"{path.name}: the noise deck wrote no contributions for phase {phase}")
            contributions.append(path.read_text(errors="replace"))
        powers = group_powers(contributions, core_nets(Path(netlist).read_text(errors="replace")))
        total = sum(powers.values())
        if abs(total - noise) > 1e-3 * noise:
            raise MeasureError(f"the contributions add to {total:.4e} V^2/Hz, the output noise is {noise:.4e}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"frozen_gain_db = {gain_db:.4f}")
    print(f"nf_ssb_db = {ssb_noise_figure(noise, 10 ** (gain_db / 10)):.4f}")
    for group in GROUPS + ["other"]:
        print(f"noise_{group}_pct = {100 * powers.get(group, 0.0) / total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
