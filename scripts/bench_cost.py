import argparse
import statistics
import sys
from pathlib import Path


class CostError(ValueError):
    pass


def simulation_seconds(folder):
    """Seconds of ngspice in one run folder: each deck from its writing to its log's last line.

    A command bench writes one deck a simulation (name.sp and name.log), a plain deck is run.sp
    with run.log.cmd written at its start. Each ngspice run is on one thread, so on a core of its
    own the time is also its CPU time. A command that runs no deck (the logic's benches and flow)
    counts from its command line to its log's last line."""
    folder = Path(folder)
    if (folder / "run.log.cmd").is_file():
        starts = {"run": folder / "run.log.cmd"}
    else:
        starts = {deck.stem: deck for deck in folder.glob("*.sp")}
    if not starts and (folder / "command.log.cmd").is_file():
        starts = {"command": folder / "command.log.cmd"}
    if not starts:
        raise CostError(f"{folder}: no deck")
    total = 0.0
    for name, start in starts.items():
        log = folder / f"{name}.log"
        if not log.is_file():
            raise CostError(f"{folder}: {name}.sp has no {name}.log")
        seconds = log.stat().st_mtime - start.stat().st_mtime
        if seconds < 0:
            raise CostError(f"{folder}: {name}.log is older than its deck")
        total += seconds
    return total


def run_folders(spec):
    marks = ("run.log", "run.log.cmd", "command.log", "command.log.cmd")
    return sorted({path.parent for path in spec.rglob("*") if path.name in marks})


def bench_costs(out):
    """Runs and seconds of each bench under a signoff output folder, keyed by spec/BENCH or faults/FAULT.

    A fault's own log spans its whole rerun, so only the runs of its patched copy count."""
    out = Path(out)
    places = []
    if (out / "spec").is_dir():
        places += [(out / "spec", folder, "spec/" + folder.relative_to(out / "spec").parts[0]) for folder in run_folders(out / "spec")]
    if (out / "faults").is_dir():
        for fault in sorted(path for path in (out / "faults").iterdir() if (path / "run" / "spec").is_dir()):
            places += [(fault, folder, f"faults/{fault.name}") for folder in run_folders(fault / "run" / "spec")]
    costs = {}
    for _, folder, key in places:
        costs.setdefault(key, []).append(simulation_seconds(folder))
    if not costs:
        raise CostError(f"{out}: no runs")
    return costs


def table(costs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Runs", "     - Median s a run", "     - Total s"]
    for name, seconds in sorted(costs.items(), key=lambda item: -sum(item[1])):
        lines += [f"   * - {name}", f"     - {len(seconds)}", f"     - {statistics.median(seconds):.0f}", f"     - {sum(seconds):.0f}"]
    total = sum(sum(seconds) for seconds in costs.values())
    lines += ["   * - all", f"     - {sum(len(seconds) for seconds in costs.values())}", "     -", f"     - {total:.0f}"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs and ngspice seconds of every bench of a signoff run")
    parser.add_argument("out", nargs="+", help="signoff output folders, e.g. build/signoff/downmixer")
    options = parser.parse_args(arguments)
    costs = {}
    try:
        for out in options.out:
            name = Path(out).name
            costs.update({f"{name} {bench}": seconds for bench, seconds in bench_costs(out).items()})
    except (CostError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(costs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
