#!/usr/bin/env python3
"""holds the short form of each bench against its long form: at every corner the worst figure of a
row must lie within a tenth of the row's limit of the long form's"""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

SHARE = 0.1


class CompareError(Exception):
    pass


def limits(paths):
    """{row: (min, max)} of every [[spec]] in the configuration files"""
    found = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CompareError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"))
    return found


def corner_values(path):
    """{(row, corner): value} of a values.csv that signoff sim wrote; sample rows are left out"""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise CompareError(f"{path}: no row, where and value columns")
    found = {}
    for number, row in enumerate(rows, start=2):
        if "sample" in row["where"]:
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise CompareError(f"{path}:{number}: not a number: {row['value']}") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: not finite: {row['value']}")
        key = (row["row"], row["where"])
        if key in found:
            raise CompareError(f"{path}:{number}: {key[0]} at {key[1]} twice")
        found[key] = value
    if not found:
        raise CompareError(f"{path}: no corner values")
    return found


def compare(short, long, bounds, share=SHARE):
    """lines of the comparison and the list of failures, over the rows that both forms judge; every
    corner of such a row must be in both"""
    lines, failures = [], []
    rows = {row for row, _ in short} & {row for row, _ in long}
    for row in sorted({row for row, _ in short} ^ {row for row, _ in long}):
        lines.append(f"{row}: judged by one form only, not compared")
    for key in sorted(key for key in set(short) | set(long) if key[0] in rows):
        row, corner = key
        if key not in short:
            failures.append(f"{row} at {corner}: only in the long form")
            continue
        if key not in long:
            failures.append(f"{row} at {corner}: only in the short form")
            continue
        if row not in bounds:
            failures.append(f"{row}: no limit in the configuration")
            continue
        limit = [value for value in bounds[row] if value is not None]
        scale = max(abs(value) for value in limit) if limit else 0
        if scale == 0:
            failures.append(f"{row}: a limit of zero gives no scale to compare with")
            continue
        difference = abs(short[key] - long[key])
        line = (f"{row} at {corner}: short {short[key]:.6g}, long {long[key]:.6g}, "
                f"difference {difference:.4g} against {share * scale:.4g}")
        lines.append(line)
        if difference > share * scale:
            failures.append(line)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("short", help="values.csv of the short form")
    parser.add_argument("long", help="values.csv of the long form")
    parser.add_argument("--config", action="append", default=None,
                        help="configuration with the rows' limits (repeatable)")
    args = parser.parse_args(argv)
    configs = args.config or ["signoff/chargepump.limits.toml", "signoff/chargepump.toml"]
    try:
        lines, failures = compare(corner_values(args.short), corner_values(args.long), limits(configs))
    except CompareError as error:
        print(f"short_long.py: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if failures:
        for failure in failures:
            print(f"short_long.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
