"""Gate oxide stress: the largest voltage from each MOSFET's gate to its drain,
source or body over a transient."""

from dataclasses import dataclass

import numpy as np

TERMINALS = ("drain", "source", "body")


class StressError(ValueError):
    """A device whose terminals have no waveform, or waveforms that do not fit."""


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    terminal: str
    gate: str
    node: str
    time: float
    sharing: int


def _terminals(device):
    return [("gate", device.gate)] + [(name, getattr(device, name)) for name in TERMINALS]


def needed_nodes(devices):
    """Every node that a terminal of the devices sits on, ground left out."""
    nodes = {}
    for device in devices:
        for _, node in _terminals(device):
            if node != "0":
                nodes.setdefault(node)
    return list(nodes)


def by_block(devices, depth=2):
    """Devices grouped by the first depth levels of their instance path."""
    blocks = {}
    for device in devices:
        blocks.setdefault(".".join(device.name.split(".")[:depth]), []).append(device)
    return blocks


def worst(devices, time, waves):
    """The largest |V(gate) - V(drain, source or body)| of any device at any
    time point. waves maps node names to arrays on time; ground is node 0.
    sharing counts the devices that see the same pair of nodes."""
    devices = list(devices)
    if not devices:
        raise StressError("no MOSFET to check")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise StressError("time must be a vector of 2 or more points")

    unmapped = [f"{device.name} ({name} on {node})" for device in devices
                for name, node in _terminals(device) if node != "0" and node not in waves]
    if unmapped:
        raise StressError(f"{len(unmapped)} terminals have no saved node: {', '.join(unmapped[:5])}")

    def wave(node):
        if node == "0":
            return np.zeros_like(time)
        values = np.asarray(waves[node], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise StressError(f"node {node} does not hold finite values on the time points")
        return values

    # devices on the same pair of nodes share one difference
    pairs = {}
    for device in devices:
        for terminal in TERMINALS:
            pairs.setdefault((device.gate, getattr(device, terminal)), []).append((device, terminal))
    largest = None
    for (gate, other), users in pairs.items():
        difference = np.abs(wave(gate) - wave(other))
        index = int(np.argmax(difference))
        if largest is None or difference[index] > largest.volts:
            device, terminal = users[0]
            largest = Stress(float(difference[index]), device.name, terminal, gate, other,
                             float(time[index]), len({user.name for user, _ in users}))
    return largest
