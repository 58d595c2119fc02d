#!/usr/bin/env python3
"""Prints the README's results table from the values.csv of a signoff run: each row's figure at each corner and its status."""

import csv
import pathlib
import re
import sys

CORNERS = ("typical", "slow", "fast")


def limits(config):
    """{row: ('min .. max' text, stretch, min, max)} from the locked limits and the project's own rows."""
    text = "".join(path.read_text() for path in config)
    found = {}
    for block in re.split(r"(?m)^\[\[spec\]\][ \t]*$", text)[1:]:
        name = re.search(r'(?m)^name = "(\w+)"', block)[1]
        low = re.search(r"(?m)^min = (\S+)", block)
        high = re.search(r"(?m)^max = (\S+)", block)
        unit = re.search(r'(?m)^unit = "([^"]*)"', block)
        stretch = "stretch = true" in block
        bound = " to ".join(part for part in (low and f"{low[1]}", high and f"{high[1]}") if part)
        if low and not high:
            bound = f">= {low[1]}"
        elif high and not low:
            bound = f"<= {high[1]}"
        found[name] = (bound + (f" {unit[1]}" if unit else ""), stretch,
                       float(low[1]) if low else None, float(high[1]) if high else None)
    return found


def status(numbers, stretch, low, high):
    """met or missed over every figure of the row, open where the row printed none."""
    if not numbers:
        return "open, not built"
    met = all((low is None or value >= low) and (high is None or value <= high) for value in numbers)
    verdict = "met" if met else "missed"
    return f"stretch, {verdict}" if stretch else verdict


def main(values, *config):
    bounds = limits([pathlib.Path(path) for path in config])
    figures = {}
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].split()[0]
            key = "mismatch" if "sample" in entry["where"] else corner
            figures.setdefault(entry["row"], {}).setdefault(key, []).append(float(entry["value"]))
    if not figures:
        raise SystemExit(f"{values} holds no figures")
    print("| Row | Limit | Typical | Slow | Fast | Mismatch (20) | Status |")
    print("|---|---|---|---|---|---|---|")
    for name, (bound, stretch, low, high) in bounds.items():
        cells = []
        for key in (*CORNERS, "mismatch"):
            numbers = figures.get(name, {}).get(key)
            if not numbers:
                cells.append("-")
            elif len(numbers) == 1:
                cells.append(f"{numbers[0]:.4g}")
            else:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g}")
        every = [value for numbers in figures.get(name, {}).values() for value in numbers]
        cells.append(status(every, stretch, low, high))
        print(f"| {name}{' (stretch)' * stretch} | {bound} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
