import argparse
import csv
import sys

FIGURES = {"trim_code": "Trim code", "replica_error": "Replica error, %", "trim_range_err": "RANGE_ERR"}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the trim's nominal code at each crossing, as a Markdown table")
    parser.add_argument("values", help="values.csv of make crossings")
    options = parser.parse_args(arguments)

    table = {}
    with open(options.values, newline="") as stream:
        for row in csv.DictReader(stream):
            if row["row"] in FIGURES:
                table.setdefault(row["where"], {})[row["row"]] = float(row["value"])
    if not table:
        print(f"error: {options.values} holds no trim code", file=sys.stderr)
        return 1

    print()
    print("| Crossing | " + " | ".join(FIGURES.values()) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    for crossing, figures in table.items():
        cells = [f"{figures[name]:.3g}" if name in figures else "missing" for name in FIGURES]
        print(f"| {crossing} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
