"""Crossings record: the corners and signoff's own tables of one run, as Markdown."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path


def corner_table(corners):
    lines = [
        "| corner | process | VDD (V) | vddd (V) | temperature (C) | resistors | capacitors |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']} | "
            f"{params.get('vddd', '')} | {corner['temp']} | {corner.get('res', 'typical')} | "
            f"{corner.get('cap', 'typical')} |")
    return "\n".join(lines)


def values_table(path):
    with open(path, newline="", encoding="utf-8") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise ValueError(f"{path} is empty")
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(row) + " |" for row in rows[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the crossings configuration")
    parser.add_argument("run", help="signoff's folder of the run, build/signoff/NAME")
    parser.add_argument("output", help="the record to write")
    args = parser.parse_args()

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    run = Path(args.run)
    verdict = json.loads((run / "report.json").read_text(encoding="utf-8"))["verdict"]
    table = (run / "spec" / "table.md").read_text(encoding="utf-8").strip()
    values = values_table(run / "spec" / "values.csv")

    text = f"""# Crossings of the supply and temperature ranges

Written by `crossings/record.py` from `make crossings`, which runs
`signoff run {args.config}`. Do not edit by hand.

Each leaf block's shortest bench runs once at two corners that cross the specification's
ranges, outside the sign-off corners. The rows are those that these benches serve in the
sign-off configurations.

{corner_table(config["corner"])}

signoff's verdict: SIGNOFF {verdict}

## Rows

{table}

## Values at each corner

{values}
"""
    Path(args.output).write_text(text, encoding="utf-8")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"crossings record: {error}", file=sys.stderr)
        sys.exit(1)
