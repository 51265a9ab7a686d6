"""Every MOSFET of a simulated deck, with the nodes of its four terminals.

The deck is read as ngspice reads it: includes and library sections are
followed, and every X line is expanded down to the M lines of the kit's device
subcircuits, so a device is found whatever its cell calls it. Node names follow
ngspice's own (lowercase, the instance path joined by dots).
"""

import re
from dataclasses import dataclass
from pathlib import Path

GROUND = ("0", "gnd")


class NetlistError(ValueError):
    """A deck that cannot be read, or a device whose terminals cannot be traced."""


@dataclass(frozen=True)
class Transistor:
    name: str
    cell: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class _Subckt:
    ports: list
    lines: list


_KEPT = (".subckt", ".ends", ".global")
_COMMENT = re.compile(r"(^|\s)(\$|;|//).*$")
_WORDS = re.compile(r"""(?:[^\s{'"]|\{[^}]*\}|'[^']*'|"[^"]*")+""")


def _words(line):
    return _WORDS.findall(re.sub(r"\s*=\s*", "=", line))


def _resolve(name, folder):
    name = name.strip().strip("'\"")
    path = Path(name)
    if not path.is_absolute():
        path = folder / path
    if not path.is_file():
        raise NetlistError(f"included file {path} is missing")
    return path


def _physical(path, section=None, title=False):
    """The lines of a file, or of one .lib section of it, with comments dropped."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    if title:
        text = text.partition("\n")[2]
    inside = section is None
    found = False
    skipping = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if "$" in line or ";" in line or "//" in line:
            line = _COMMENT.sub("", line).strip()
            if not line:
                continue
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            # a section definition: kept only where it is the one asked for
            if section is not None and words[1].lower() == section:
                inside = found = True
            elif inside:
                skipping = words[1].lower()
            continue
        if head == ".endl":
            if skipping is not None:
                skipping = None
            elif section is not None and inside:
                return
            continue
        if inside and skipping is None:
            yield line
    if section is not None and not found:
        raise NetlistError(f"{path} has no .lib section {section}")


def _logical(path, section=None, depth=0, title=False):
    """Logical lines of a file: continuations joined, includes and library
    sections read in place, control blocks left out."""
    if depth > 20:
        raise NetlistError(f"includes nested too deep at {path}")
    folder = path.parent
    current = None
    control = False
    for line in _physical(path, section, title):
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}: a continuation line with nothing to continue")
            current += " " + line[1:]
            continue
        if current is not None:
            yield current
            current = None
        head = line.split()[0].lower()
        if head == ".control":
            control = True
            continue
        if head == ".endc":
            control = False
            continue
        if control:
            continue
        if head in (".include", ".inc"):
            yield from _logical(_resolve(line.split(None, 1)[1], folder), None, depth + 1)
        elif head == ".lib":
            words = line.split()
            yield from _logical(_resolve(words[1], folder), words[2].lower(), depth + 1)
        elif head == ".end":
            break
        else:
            current = line
    if current is not None:
        yield current


def _split_instance(words, kind):
    """Nodes and the subcircuit or model name of an X or M line."""
    fields = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        fields.append(word)
    if kind == "m":
        if len(fields) < 5:
            raise NetlistError(f"MOSFET {words[0]} does not give four nodes and a model")
        return fields[:4], fields[4]
    if len(fields) < 2:
        raise NetlistError(f"instance {words[0]} gives no nodes")
    return fields[:-1], fields[-1]


def read(path):
    """Subcircuits, top-level element lines and global nodes of a deck whose
    first line is its title."""
    path = Path(path)
    if not path.is_file() or not path.read_text(errors="replace").strip():
        raise NetlistError(f"{path} is missing or empty")
    lines = _logical(path, title=True)
    subckts = {}
    top = []
    globals_ = set()
    stack = []
    for line in lines:
        head = line.split(None, 1)[0].lower()
        if head not in _KEPT and head[0] not in "xmn":
            continue
        words = _words(line)
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt without a name in {path}")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            stack.append((words[1].lower(), _Subckt(ports, [])))
        elif head == ".ends":
            if not stack:
                raise NetlistError(f".ends without a .subckt in {path}")
            name, body = stack.pop()
            if name in subckts and subckts[name] != body:
                raise NetlistError(f"subcircuit {name} is defined twice, differently")
            subckts[name] = body
        elif head == ".global":
            globals_.update(word.lower() for word in words[1:])
        elif stack:
            stack[-1][1].lines.append(words)
        else:
            top.append(words)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1][0]} has no .ends")
    return subckts, top, globals_


def transistors(path):
    """Every MOSFET of the deck at path, in netlist order."""
    subckts, top, globals_ = read(path)
    found = []

    def node(name, prefix, ports):
        name = name.lower()
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in globals_:
            return name
        return prefix + name

    def expand(lines, prefix, ports, within, active):
        for words in lines:
            kind = words[0][0].lower()
            if kind == "n":
                raise NetlistError(f"{prefix}{words[0].lower()} is a compiled-model device "
                                   "whose terminals this check cannot classify")
            if kind not in "xm":
                continue
            nodes, model = _split_instance(words, kind)
            model = model.lower()
            name = prefix + words[0].lower()
            if kind == "m" and model not in subckts:
                drain, gate, source, body = (node(n, prefix, ports) for n in nodes)
                found.append(Transistor(name, within, drain, gate, source, body))
                continue
            if model not in subckts:
                raise NetlistError(f"{name} instantiates {model}, which no file of the deck defines")
            if model in active:
                raise NetlistError(f"{name}: subcircuit {model} instantiates itself")
            child = subckts[model]
            if len(nodes) != len(child.ports):
                raise NetlistError(f"{name} gives {len(nodes)} nodes to {model}, "
                                   f"which has {len(child.ports)} ports")
            mapping = {port: node(n, prefix, ports) for port, n in zip(child.ports, nodes)}
            expand(child.lines, name + ".", mapping, model, active | {model})

    expand(top, "", {}, "", frozenset())
    return found
