import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SUMMARY_LINE = re.compile(r"^(checks|failures) = (.*)$")
COUNT = re.compile(r"\d+")


class BenchError(Exception):
    pass


def summary(text, name):
    """Returns (checks, failures) from the count lines that a bench prints as it ends.

    The bench prints one FAIL line for every failed check, and the two must agree.
    """
    found = {}
    for line in text.splitlines():
        match = SUMMARY_LINE.match(line.strip())
        if not match:
            continue
        key, value = match[1], match[2].strip()
        if key in found:
            raise BenchError(f"{name}: '{key}' printed twice")
        if not COUNT.fullmatch(value):
            raise BenchError(f"{name}: '{line.strip()}' is not a count")
        found[key] = int(value)
    for key in ("checks", "failures"):
        if key not in found:
            raise BenchError(f"{name}: no '{key} =' line, so the bench did not run to its end")
    if found["checks"] == 0:
        raise BenchError(f"{name}: the bench made no check")
    if found["failures"] > found["checks"]:
        raise BenchError(f"{name}: more failures than checks")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != found["failures"]:
        raise BenchError(f"{name}: {listed} FAIL lines, but failures = {found['failures']}")
    return found["checks"], found["failures"]


def run_bench(bench, rtl, work, minutes):
    """Compiles one bench with the RTL into work and runs it; the top module is named as the file."""
    top = bench.stem
    binary = work / f"{top}.vvp"
    log = work / f"{top}.log"
    command = ["iverilog", "-g2012", "-I", str(bench.parent), "-s", top, "-o", str(binary), *map(str, rtl), str(bench)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        message = " ".join(compiled.stderr.split("\n")[:3]).strip()
        raise BenchError(f"{top}: iverilog exited with {compiled.returncode}: {message}")
    try:
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top}: vvp ran for more than {minutes} minutes") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {ran.returncode}, see {log}")
    checks, failures = summary(ran.stdout, top)
    return checks, failures, [line for line in ran.stdout.splitlines() if line.startswith("FAIL ")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the controller's Icarus benches and prints the failed checks.")
    parser.add_argument("rtl", nargs="+", type=Path)
    parser.add_argument("--bench", action="append", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--minutes", type=float, default=2.0)
    args = parser.parse_args(argv)
    if args.work is None:
        print("ctrl bench: give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # RUN EVERY BENCH FIRST
    # Nothing is printed as a figure until every bench has compiled, run and been read.
    args.work.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        for bench in args.bench:
            results.append((bench.stem, *run_bench(bench, args.rtl, args.work, args.minutes)))
    except BenchError as error:
        print(f"ctrl bench: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for name, checks, failures, lines in results:
        for line in lines:
            print(f"{name}: {line}")
        print(f"{name}: {checks} checks, {failures} failed")
    print(f"checks = {sum(result[1] for result in results)}")
    print(f"failures = {sum(result[2] for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
