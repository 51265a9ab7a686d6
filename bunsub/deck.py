"""Values that a bench deck states once and its post script reads back."""

import re
from pathlib import Path

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


class DeckError(ValueError):
    """A value the post script needs is missing from the deck."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DeckError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def params(path):
    """Every plain numeric .param of a deck, by name."""
    found = {}
    text = Path(path).read_text()
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([-+]?[0-9][\w.+-]*)", line[6:]):
            try:
                found[name.lower()] = number(value)
            except DeckError:
                pass
    return found


def need(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        raise DeckError(f"deck does not state {', '.join(missing)}")
    return [values[n] for n in names]


def tone_offsets(path, function="mtone"):
    """IF offsets (Hz) of the tones in a .func of the form sin(2*pi*(f2lo+Fe6)*t...)."""
    text = Path(path).read_text()
    start = re.search(rf"\.func\s+{function}\b", text, re.IGNORECASE)
    if not start:
        raise DeckError(f"deck has no .func {function}")
    body = []
    for line in text[start.start():].splitlines()[0:]:
        if body and not line.startswith("+"):
            break
        body.append(line)
    offsets = [number(x) for x in re.findall(r"f2lo\+([0-9.]+e[0-9]+)", " ".join(body))]
    if not offsets:
        raise DeckError(f".func {function} holds no tone")
    return sorted(offsets)


def transient_control(saves, t_end, data):
    """The save list and control block of a whole-circuit transient: one thread,
    KLU, a 20 ps step limit, and the saved vectors written to data."""
    return f""".save {saves}
.control
set num_threads=1
set wr_singlescale
option klu
tran 20p {t_end} 0 20p
wrdata {data} {saves}
.endc
.end
"""
