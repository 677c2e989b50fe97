"""Figures of one sign-off run, as the model's record scripts read them."""

import csv
import re
from pathlib import Path

import channel

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunError(Exception):
    pass


def values(run):
    """Rows of spec/values.csv as (row, where, value)."""
    path = Path(run, "spec", "values.csv")
    if not path.is_file():
        raise RunError(f"no {path}; run signoff run signoff/siecol.toml first")
    rows = []
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                rows.append((record["row"], record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError) as error:
                raise RunError(f"{path}: unreadable line {record}") from error
    return rows


def spread(run, name, corner="tt"):
    """Mean and sigma of a mismatch row that is judged as mean -/+ 3 sigma."""
    found = [value for row_name, at, value in values(run) if row_name == name and at.startswith(f"{corner}, 3sigma")]
    if len(found) != 2:
        raise RunError(f"row {name} has {len(found)} values at {corner} as 3 sigma in {run}/spec/values.csv, not 2")
    low, high = sorted(found)
    return (low + high) / 2, (high - low) / 6


def bench_figures(run, bench, corner="tt"):
    """Figures that a deck bench printed, from its run.log."""
    path = Path(run, "spec", bench, corner, "run.log")
    if not path.is_file():
        raise RunError(f"no {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def parameters(run, corner="tt"):
    """The model's parameters as the model bench fitted them at a corner."""
    path = Path(run, "spec", "model", corner, "params.json")
    try:
        return channel.load(path)
    except ValueError as error:
        raise RunError(str(error)) from error
