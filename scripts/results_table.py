#!/usr/bin/env python3
"""Prints the README's results table from a signoff run folder: each row's figure at each corner, and signoff's own verdict."""

import csv
import json
import pathlib
import re
import sys

CORNERS = ("typical", "slow", "fast")


def limits(config):
    """{row: ('min .. max' text, stretch)} from the locked limits and the project's own rows."""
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
        found[name] = (bound + (f" {unit[1]}" if unit else ""), stretch)
    return found


def verdicts(report):
    """{row: status} as signoff judged it in report.json, stretch rows from its notes."""
    try:
        spec = json.loads(pathlib.Path(report).read_text())["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"cannot read the spec verdicts of {report}: {error}")
    found = {}
    for item in items:
        if item.get("status") == "pass":
            found[item["name"]] = "met"
        elif item.get("status") == "fail":
            found[item["name"]] = "open, pending" if item.get("pending") else "missed"
        else:
            raise SystemExit(f"{report}: row {item.get('name')} has the status {item.get('status')!r}")
    for note in notes:
        stretch = re.match(r"stretch row (\w+), (met|missed) ", note)
        if stretch:
            found[stretch[1]] = f"stretch, {stretch[2]}"
    return found


def main(run, *config):
    bounds = limits([pathlib.Path(path) for path in config])
    judged = verdicts(pathlib.Path(run) / "report.json")
    values = pathlib.Path(run) / "spec" / "values.csv"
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
    for name, (bound, stretch) in bounds.items():
        cells = []
        for key in (*CORNERS, "mismatch"):
            numbers = figures.get(name, {}).get(key)
            if not numbers:
                cells.append("-")
            elif len(numbers) == 1:
                cells.append(f"{numbers[0]:.4g}")
            else:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g}")
        if name not in judged:
            raise SystemExit(f"signoff gave no verdict on the row {name}")
        cells.append(judged[name])
        print(f"| {name}{' (stretch)' * stretch} | {bound} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
