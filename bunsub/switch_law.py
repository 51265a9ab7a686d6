"""Conductance law of the mixer switches: a DC sweep of the core in whatever
netlist is simulated, each switch's current over 1 mV of drain-source voltage
against V_GS, beside the gds of its devices."""

from pathlib import Path

import numpy as np

from bunsub import measure, spice, switches

V_DS = 1e-3
SWEEP = (-0.4, 1.6, 0.005)

# Each gate is swept in turn with the other held at the sweep's bottom, so the
# current of DP and of DN is one switch's. DP also carries the AC probe of the
# model bench's capacitance sweep, which extra lines may add.
DECK = """{title}
.include {header}
.include {netlist}
vs s 0 {vs}
vglo glo s {start}
vglob glob s {start}
vdp dp s dc {vds} ac 1
vdn dn s dc {vds}
vrx rx s 0
vrr rr s 0
xcore dp dn s rx rr glo glob 0 core
.save i(vdp) i(vdn) {gds}
.control
set num_threads=1
set wr_singlescale
dc vglo {start} {stop} {step}
wrdata law_glo.txt i(vdp) i(vdn) {gds_glo}
alter vglo dc = {start}
dc vglob {start} {stop} {step}
wrdata law_glob.txt i(vdp) i(vdn) {gds_glob}
{extra}
.endc
.end
"""


class Law:
    """vgs, and for each switch (rf node, gate) its terminal conductance and the
    summed gds of its devices at each V_GS."""

    def __init__(self, vgs, conductance, gds):
        self.vgs = np.asarray(vgs, dtype=float)
        self.conductance = {key: np.asarray(g, dtype=float) for key, g in conductance.items()}
        self.gds = {key: np.asarray(g, dtype=float) for key, g in gds.items()}
        if set(self.conductance) != set(self.gds) or not self.conductance:
            raise measure.MeasureError("the law needs a conductance and a gds for each switch")

    def terminal(self, key, gds, vgs):
        """Terminal conductance of switch key at each instant of a run, from its summed gds and V_GS."""
        return measure.terminal_conductance(gds, vgs, self.vgs, self.conductance[key], self.gds[key])

    def series_ohm(self, key, vgs):
        """Source and drain resistance of switch key at a V_GS."""
        k = int(np.argmin(np.abs(self.vgs - vgs)))
        return float(1 / self.conductance[key][k] - 1 / self.gds[key][k])


def deck(title, header, netlist, groups, vs, extra=""):
    """The law deck's text, for the core's switches (groups) with S at vs."""
    names = switches.gds_vectors(groups, "xcore")
    start, stop, step = SWEEP
    return DECK.format(
        title=title, header=header, netlist=netlist, vs=f"{vs:.6g}", start=start, stop=stop, step=step,
        vds=V_DS, gds=" ".join(n for group in names.values() for n in group),
        gds_glo=" ".join(n for (_, gate), group in names.items() if gate == "GLO" for n in group),
        gds_glob=" ".join(n for (_, gate), group in names.items() if gate == "GLOB" for n in group),
        extra=extra)


def read(folder, groups):
    """The law from the two sweeps' files in folder."""
    names = switches.gds_vectors(groups, "xcore")
    vgs = None
    conductance, gds = {}, {}
    for gate in ("GLO", "GLOB"):
        members = [(key, names[key]) for key in names if key[1] == gate]
        flat = [n for _, group in members for n in group]
        scale, columns = spice.read_columns(Path(folder) / f"law_{gate.lower()}.txt", 2 + len(flat))
        if vgs is None:
            vgs = scale
        elif scale.shape != vgs.shape or np.any(scale != vgs):
            raise spice.SimulationError("the two law sweeps have different V_GS points")
        current = {"DP": columns[0], "DN": columns[1]}
        wave = dict(zip(flat, columns[2:]))
        for key, group in members:
            # the source drives current out of its + terminal into the RF node
            conductance[key] = -current[key[0]] / V_DS
            gds[key] = sum(wave[n] for n in group)
    return Law(vgs, conductance, gds)


def run(folder, header, netlist, groups, vs, extra="", name="switch_law"):
    """Sweep the core's switches in folder and return their law."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck(f"{name}: current over {V_DS * 1e3:g} mV and gds against V_GS",
                                            header, netlist, groups, vs, extra))
    spice.run(f"{name}.sp", folder)
    return read(folder, groups)
