import math
import re
from decimal import Decimal
from pathlib import Path

NAME = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's meas appends "from= ... to= ..." or "targ= ... trig= ..." after the value.
VALUE = re.compile(rf"^\s*({NUMBER})((?:\s+[A-Za-z]\w*=\s*{NUMBER})*)\s*$")


class FigureError(ValueError):
    pass


class Printed(float):
    """A figure's value that remembers its text, and so the precision it was printed with."""

    def __new__(cls, text):
        value = super().__new__(cls, text)
        value.exact = Decimal(text)
        value.unit = Decimal(1).scaleb(value.exact.as_tuple().exponent)  # one in the last printed digit
        return value


def parse(text, source):
    """Every "name = value" line of an ngspice log, as name -> values in printed order.

    A line that has the form but not a finite number as its value (nan, a unit, a complex pair)
    raises FigureError rather than being skipped.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        named = NAME.match(line)
        if not named:
            continue
        value = VALUE.match(named.group(2))
        if not value or not math.isfinite(float(value.group(1))):
            raise FigureError(f"{source}, line {number}: no number in {line.strip()!r}")
        found.setdefault(named.group(1).lower(), []).append(Printed(value.group(1)))
    return found


def read(path):
    """parse() of a log file; a missing file raises FigureError."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    return parse(text, path)


def agree(first, second):
    """Whether two printed values can be roundings of the same number."""
    if not (isinstance(first, Printed) and isinstance(second, Printed)):
        return first == second
    return abs(first.exact - second.exact) < (first.unit + second.unit) / 2


def single(found, name, source):
    """The one value of a figure, at the finest precision it was printed with.

    ngspice's meas prints seven digits and print six, so a figure that is measured and then printed appears
    twice. Values that can be roundings of one number count as one; any other repeat raises FigureError,
    as does a figure that is absent.
    """
    values = found.get(name)
    if not values:
        raise FigureError(f"{source}: no figure {name}")
    finest = min(values, key=lambda value: getattr(value, "unit", 0))
    if not all(agree(value, finest) for value in values):
        shown = ", ".join(f"{value:.7g}" for value in values)
        raise FigureError(f"{source}: {name} is printed {len(values)} times with different values ({shown})")
    return float(finest)


def singles(found, source):
    """Every figure as its one value, with the checks of single()."""
    return {name: single(found, name, source) for name in found}
