"""Finding the mixer switches in whatever netlist of the core is simulated.

Devices are renumbered and fingers may be split when the core is extracted, so
the switches are found by their nets: gate on GLO or GLOB, channel between an
RF node (DP, DN) and the channel node S. Parallel pieces of one switch are
grouped; dummies (channel shorted, or gate on VSS) are left out.
"""

RF_NODES = ("DP", "DN")
GATES = ("GLO", "GLOB")
CHANNEL = "S"
GROUND = ("VSS", "0", "GND")


class NetlistError(ValueError):
    """The netlist has no core, or not the four switches."""


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _device_lines(text, name):
    """The words of each X or M line in .subckt name."""
    inside = False
    lines = []
    found = False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = found = True
            continue
        if inside and head == ".ends":
            inside = False
            continue
        if inside and head[0] in "xm":
            lines.append(words)
    if not found:
        raise NetlistError(f"no .subckt {name} in the netlist")
    return lines


def subckt_devices(text, name):
    """(instance, nodes, model) of each X or M line in .subckt name."""
    devices = []
    for words in _device_lines(text, name):
        fields = [w for w in words[1:] if "=" not in w]
        if len(fields) >= 5:
            devices.append((words[0], [n.upper() for n in fields[:4]], fields[4]))
    return devices


def find_switches(text, cell="core"):
    """The four switches as {(rf node, gate): [instance names]}."""
    groups = {(rf, gate): [] for rf in RF_NODES for gate in GATES}
    for instance, (drain, gate, source, _bulk), model in subckt_devices(text, cell):
        if "nfet" not in model.lower():
            continue
        if drain == source or gate in GROUND:
            continue
        channel = {drain, source}
        for rf in RF_NODES:
            if channel == {rf, CHANNEL} and gate in GATES:
                groups[(rf, gate)].append(instance)
    empty = [f"{rf}/{gate}" for (rf, gate), members in groups.items() if not members]
    if empty:
        raise NetlistError(f"no switch found for {', '.join(empty)}")
    return groups


def device_sizes(text, cell="core"):
    """Width and length (um) of each X or M line in .subckt cell, by instance.
    W is the instance's whole width, fingers included, as the kit's mismatch
    takes it: one draw an instance."""
    sizes = {}
    for words in _device_lines(text, cell):
        values = dict(word.lower().partition("=")[::2] for word in words[1:] if "=" in word)
        try:
            sizes[words[0]] = (float(values["w"].strip("'")), float(values["l"].strip("'")))
        except (KeyError, ValueError):
            continue
    return sizes


def gds_vector(path, instance, model="sky130_fd_pr__nfet_01v8"):
    """ngspice save name of a kit nfet's gds, for an instance at a hierarchy path."""
    return f"@m.{path}.{instance.lower()}.m{model}[gds]"


def gds_vectors(groups, path):
    """Save names of the devices' gds of each switch in groups, at a hierarchy path."""
    return {key: [gds_vector(path, m) for m in members] for key, members in groups.items()}


def instance_of(text, cell, parent):
    """Instance name of cell inside .subckt parent."""
    for instance, nodes, model in _all_instances(text, parent):
        if model.lower() == cell.lower():
            return instance
    raise NetlistError(f"no instance of {cell} in {parent}")


def _all_instances(text, parent):
    inside = False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == parent.lower():
            inside = True
            continue
        if inside and head == ".ends":
            return
        if inside and head.startswith("x"):
            fields = [w for w in words[1:] if "=" not in w]
            yield words[0], fields[:-1], fields[-1]
