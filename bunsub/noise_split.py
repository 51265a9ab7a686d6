"""Output noise of a .noise run split by contributor groups."""

import math
from pathlib import Path

TOTAL = "onoise_spectrum"


class NoiseSplitError(ValueError):
    """The contribution list is missing, garbled, or does not add up."""


def read_contributions(path):
    """{name: V^2/Hz} from ngspice's `print all` of a one-point noise plot."""
    path = Path(path)
    if not path.exists():
        raise NoiseSplitError(f"no contribution file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise NoiseSplitError(f"{path}:{number}: not a name = value line: {line!r}")
        values[name.strip()] = value
    if TOTAL not in values:
        raise NoiseSplitError(f"{path} has no {TOTAL}")
    return values


def devices(values):
    """{instance: V^2/Hz} of each whole noisy element.

    ngspice lists an element (onoise.m.xamp.xmn1p.msky130_fd_pr__nfet_01v8,
    onoise_r.xamp.xrinp.rbody) and then its parts under the same name with a
    suffix (.id, .1overf, _thermal). A name that extends another listed name
    is such a part and is dropped, so no source is counted twice."""
    names = {name for name in values
             if name.startswith(("onoise.", "onoise_")) and name != TOTAL}
    whole = {}
    for name in names:
        parts = [name[:k] for k, char in enumerate(name) if char in "._"]
        if not any(part in names for part in parts):
            if values[name] < 0:
                raise NoiseSplitError(f"{name} is negative, set sqrnoise for V^2/Hz")
            whole[name[len("onoise."):]] = values[name]
    if not whole:
        raise NoiseSplitError("no per-device contributions: give .noise its points-per-summary")
    return whole


def hierarchy(instance):
    """Subcircuit path of a flattened instance: m.xamp.xmn1p.mnfet gives (xamp, xmn1p)."""
    return tuple(instance.lower().split(".")[1:-1])


def split(values, groups, tolerance=0.02):
    """({group: V^2/Hz}, relative error of their sum against the total).

    groups maps a name to subcircuit paths, and an element belongs to a group
    when its path starts with one of them. Every other element goes to
    "other". The groups must add up to the total within tolerance, and every
    group must hold at least one element."""
    found = {name: 0.0 for name in groups}
    found["other"] = 0.0
    members = {name: 0 for name in groups}
    for instance, value in devices(values).items():
        path = hierarchy(instance)
        owner = [name for name, prefixes in groups.items()
                 if any(path[:len(prefix)] == tuple(prefix) for prefix in prefixes)]
        if len(owner) > 1:
            raise NoiseSplitError(f"{instance} is in groups {', '.join(owner)}")
        if owner:
            found[owner[0]] += value
            members[owner[0]] += 1
        else:
            found["other"] += value
    empty = [name for name, count in members.items() if count == 0]
    if empty:
        raise NoiseSplitError(f"no element found for group {', '.join(empty)}")

    total = values[TOTAL]
    if not total > 0:
        raise NoiseSplitError(f"{TOTAL} is {total}")
    error = sum(found.values()) / total - 1
    if abs(error) > tolerance:
        raise NoiseSplitError(f"groups add up to {100 * (1 + error):.2f} % of {TOTAL}")
    return found, error
