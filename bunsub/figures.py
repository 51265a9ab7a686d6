"""Figures that a bench printed as "name = number" lines."""

import math
import re


class FigureError(ValueError):
    """A figure is missing, printed twice, or not a number."""


_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """The named figures from a bench log; every name must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise FigureError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"{name} = {match.group(2)!r} is not a number")
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise FigureError(f"missing {', '.join(missing)}")
    return found


def read_any(text, names):
    """The names among those given that a bench log prints at all, in any form."""
    return [m.group(1) for m in map(_LINE.match, text.splitlines()) if m and m.group(1) in names]
