"""Copies of a simulated netlist with chosen devices scaled, for the review runs.

A device is picked by its cell, its kit model and the nets on its terminals, so
the same call works on the schematic and on an extracted netlist, where devices
are renumbered.
"""

import re


class VariantError(ValueError):
    """The devices to scale are not in the netlist, or the scale is wrong."""


def _logical_lines(text):
    """Lines with their continuations joined, as (first index, last index, text)."""
    raw = text.splitlines()
    out = []
    for k, line in enumerate(raw):
        if line.startswith("+") and out:
            first, _, joined = out[-1]
            out[-1] = (first, k, joined + " " + line[1:])
        else:
            out.append((k, k, line))
    return raw, out


def scale_devices(text, cell, model, nets, parameter, factor):
    """Scale one numeric parameter of every device of model (or of its
    width-named variants) in .subckt cell whose first two terminals are one of
    the net pairs in nets.

    nets is a list of pairs of net names (order free); parameter is W or L.
    Returns the new text and the count of devices scaled."""
    if not factor > 0:
        raise VariantError(f"scale must be positive, not {factor}")
    pairs = [frozenset(n.upper() for n in pair) for pair in nets]
    raw, lines = _logical_lines(text)
    inside = False
    replaced = {}
    pattern = re.compile(rf"(\b{parameter}\s*=\s*)([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE)
    for first, last, line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] not in "xc":
            continue
        fields = [w for w in words[1:] if "=" not in w]
        # an extracted resistor names its width in the model (res_high_po_2p85)
        if not any(f.lower() == model.lower() or f.lower().startswith(model.lower() + "_") for f in fields):
            continue
        if frozenset(n.upper() for n in fields[:2]) not in pairs:
            continue
        new, count = pattern.subn(lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}", line)
        if count != 1:
            raise VariantError(f"{words[0]} in {cell} has {count} {parameter}= fields, expected one")
        replaced[(first, last)] = new
    if not replaced:
        raise VariantError(f"no {model} between {nets} in .subckt {cell}")
    out = []
    skip = set()
    for (first, last), new in replaced.items():
        skip.update(range(first + 1, last + 1))
    for k, line in enumerate(raw):
        if k in skip:
            continue
        match = [new for (first, _), new in replaced.items() if first == k]
        out.append(match[0] if match else line)
    return "\n".join(out) + "\n", len(replaced)


def expose_ports(text, cell, name, nets):
    """The .subckt cell of a netlist renamed to name, with inner nets brought out
    as extra ports; the other lines are kept as they are."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [w.upper() for w in words[2:] if "=" not in w]
            clash = [n for n in nets if n.upper() in ports]
            if clash:
                raise VariantError(f"{cell} already has ports {clash}")
            lines[k] = " ".join([".subckt", name] + words[2:] + list(nets))
            ends = next((j for j in range(k + 1, len(lines)) if lines[j].lower().startswith(".ends")), len(lines))
            body = "\n".join(lines[k + 1:ends])
            missing = [n for n in nets if not re.search(rf"\s{re.escape(n)}(\s|$)", body, re.IGNORECASE | re.MULTILINE)]
            if missing:
                raise VariantError(f"{cell} has no nets {missing}")
            return "\n".join(lines) + "\n"
    raise VariantError(f"no .subckt {cell} in the netlist")


def move_tap(text, cell, model, step, top, factor):
    """Scale the length of the resistor between the nets step in .subckt cell by
    factor, and shorten the resistor between the nets top by the length added, so
    that the divider's lower tap stays where it is and the upper tap moves.

    step and top are pairs of net names (order free) that share the moving tap.
    Returns the new text."""
    if not factor > 0:
        raise VariantError(f"scale must be positive, not {factor}")
    wanted = {"step": frozenset(n.upper() for n in step), "top": frozenset(n.upper() for n in top)}
    raw, lines = _logical_lines(text)
    inside = False
    found = {}
    length = re.compile(r"(\bL\s*=\s*)([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE)
    for first, last, line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "x":
            continue
        fields = [w for w in words[1:] if "=" not in w]
        if not any(f.lower() == model.lower() or f.lower().startswith(model.lower() + "_") for f in fields):
            continue
        for key, pair in wanted.items():
            if frozenset(n.upper() for n in fields[:2]) == pair:
                if key in found:
                    raise VariantError(f"more than one {model} between {sorted(pair)} in .subckt {cell}")
                matches = length.findall(line)
                if len(matches) != 1:
                    raise VariantError(f"{words[0]} in {cell} has {len(matches)} L= fields, expected one")
                found[key] = (first, last, line, float(matches[0][1]))
    missing = [key for key in wanted if key not in found]
    if missing:
        raise VariantError(f"no {model} between {sorted(wanted[missing[0]])} in .subckt {cell}")
    added = found["step"][3] * (factor - 1)
    if added >= found["top"][3]:
        raise VariantError(f"scale {factor} leaves no resistor between {sorted(wanted['top'])}")
    new = {}
    for key, value in (("step", found["step"][3] + added), ("top", found["top"][3] - added)):
        first, last, line, _ = found[key]
        new[first] = (last, length.sub(lambda m: f"{m.group(1)}{value:.6g}", line))
    out = []
    skip = set()
    for first, (last, _) in new.items():
        skip.update(range(first + 1, last + 1))
    for k, line in enumerate(raw):
        if k in skip:
            continue
        out.append(new[k][1] if k in new else line)
    return "\n".join(out) + "\n"
