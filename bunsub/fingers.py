"""Parallel MOSFET fingers of an extracted netlist merged into one device each.

Magic extracts every finger as a device of its own. ngspice then evaluates a
300 um source as 60 devices, which more than doubles the cost of a whole-circuit
run. Fingers with the same model, gate, body, length and drain-source pair (in
either order) are one device of the summed width, nf fingers and summed
junction areas and perimeters. Capacitors, resistors and every other line are
kept as they are.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PARAMETER = re.compile(r"^(\w+)=([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)


class FingerError(ValueError):
    """A device line that this merge cannot read."""


def _device(words):
    """(name, d, g, s, b, model, {parameter: value}) of a MOSFET line, or None for another line."""
    models = [k for k, w in enumerate(words) if w.lower() in MOS_MODELS]
    if not models:
        return None
    if models[0] != 5:
        raise FingerError(f"{words[0]}: expected four terminals before the model, not {models[0] - 1}")
    parameters = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise FingerError(f"{words[0]}: cannot read parameter {word!r}")
        parameters[match.group(1).lower()] = float(match.group(2))
    for needed in ("w", "l"):
        if needed not in parameters:
            raise FingerError(f"{words[0]}: no {needed}=")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
        raise FingerError(f"{words[0]}: already has nf, m or mult other than 1")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(text):
    """The netlist with its MOSFET fingers merged; returns (text, fingers before, devices after)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise FingerError("continuation lines are not supported")
    groups = {}
    order = []
    out = []
    fingers = 0
    for line in lines:
        words = line.split()
        device = _device(words) if words and words[0][0] in "xXmM" else None
        if device is None:
            out.append(line)
            continue
        fingers += 1
        name, drain, gate, source, body, model, parameters = device
        key = (model.lower(), gate, body, frozenset((drain, source)), round(parameters["l"], 6))
        if key not in groups:
            groups[key] = {"name": name, "terminals": (drain, gate, source, body), "model": model,
                           "l": parameters["l"], "nf": 0, **{p: 0.0 for p in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["nf"] += 1
        # a finger drawn the other way round brings its drain area to the group's source
        if (drain, source) != (group["terminals"][0], group["terminals"][2]):
            parameters = {SWAPPED.get(p, p): v for p, v in parameters.items()}
        for p in SUMMED:
            group[p] += parameters.get(p, 0.0)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        g = groups[item]
        fields = [g["name"], *g["terminals"], g["model"]]
        fields += [f"{p}={g[p]:.6g}" for p in ("ad", "pd", "as", "ps") if g[p] > 0]
        fields += [f"w={g['w']:.6g}", f"l={g['l']:.6g}", f"nf={g['nf']}"]
        merged.append(" ".join(fields))
    return "\n".join(merged) + "\n", fingers, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel MOSFET fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    if not args.source.exists():
        raise SystemExit(f"no {args.source}")
    try:
        text, fingers, devices = merge(args.source.read_text())
    except FingerError as error:
        raise SystemExit(f"{args.source}: {error}")
    if fingers == 0:
        raise SystemExit(f"{args.source}: no MOSFET in the netlist")
    header = f"* {args.target.stem}: {args.source} with parallel fingers merged by bunsub/fingers.py\n"
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(header + text)
    print(f"{args.target}: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    sys.exit(main())
