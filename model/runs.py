"""Figures of one sign-off run, as the model's record scripts read them."""

import csv
import math
from pathlib import Path

import channel
import figures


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
                value = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise RunError(f"{path}: unreadable line {record}") from error
            if not math.isfinite(value) or record.get("row") is None or record.get("where") is None:
                raise RunError(f"{path}: unreadable line {record}")
            rows.append((record["row"], record["where"], value))
    return rows


def spread(run, name, corner="tt"):
    """Mean and sigma of a mismatch row that is judged as mean -/+ 3 sigma."""
    found = [value for row_name, at, value in values(run) if row_name == name and at.startswith(f"{corner}, 3sigma")]
    if len(found) != 2:
        raise RunError(f"row {name} has {len(found)} values at {corner} as 3 sigma in {run}/spec/values.csv, not 2")
    low, high = sorted(found)
    return (low + high) / 2, (high - low) / 6


def bench_figures(run, bench, corner="tt"):
    """Figures that a deck bench printed, from its run.log, as name -> values in printed order."""
    path = Path(run, "spec", bench, corner, "run.log")
    if not path.is_file():
        raise RunError(f"no {path}")
    try:
        return figures.read(path)
    except figures.FigureError as error:
        raise RunError(str(error)) from error


def bench_figure(run, bench, name, corner="tt"):
    """One figure of a deck bench, which it must print once (or always with the same value)."""
    try:
        return figures.single(bench_figures(run, bench, corner), name, Path(run, "spec", bench, corner, "run.log"))
    except figures.FigureError as error:
        raise RunError(str(error)) from error


def parameters(run, corner="tt"):
    """The model's parameters as the model bench fitted them at a corner."""
    path = Path(run, "spec", "model", corner, "params.json")
    try:
        return channel.load(path)
    except ValueError as error:
        raise RunError(str(error)) from error
