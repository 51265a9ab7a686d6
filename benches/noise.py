#!/usr/bin/env python3
"""DSB noise figure estimate from the held-phase .noise runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bunsub import noise_split, spice, switches  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
CORE = "xcore"
AMP = "xamp"


def phase(run, tag):
    """Circuit noise at the IF output and the gain from the source EMF, for one phase.

    The held switch gives the RF node an IF source impedance Z (from the test
    current). With a = Z / (R_s + Z), a shunt switch at 50 % duty makes an IF
    EMF of (1 - a) / pi of the RF EMF behind Z, so the EMF-to-IF gain is
    (1 - a) / pi times the output per test current over Z."""
    _, (noise,) = spice.read_columns(run / f"noise_phase{tag}.txt", 1)
    _, (dp, dn, ifp, ifn) = spice.read_complex(run / f"zin_phase{tag}.txt", 4)
    if not noise[0] > 0:
        raise SystemExit(f"phase {tag}: no output noise, the resistors may be noiseless")
    z_side = abs(dp[0] - dn[0])
    a = z_side / (R_SOURCE + z_side)
    gain = (1 - a) / math.pi * abs(ifp[0] - ifn[0]) / z_side
    return float(noise[0]), gain, z_side


def groups(netlist):
    """Contributor groups as subcircuit paths in the bench."""
    def amp(*names):
        return [(AMP, name) for name in names]

    # The extracted core is renumbered, so the switch fingers are found by their nets.
    # The core's replica and reference nfets are left to "other".
    fingers = [(CORE, name.lower())
               for members in switches.find_switches(netlist).values() for name in members]
    return {
        "r_in": amp("xrinp", "xrinn"),
        "r_gate": amp("xrgp", "xrgn"),
        "input_nfet": amp("xmn1p", "xmn1n"),
        "r_f": amp("xrfp", "xrfn"),
        "cmfb_nfet": amp("xmncp", "xmncn"),
        # input pfets with their cascodes
        "pfet": amp("xmp1p", "xmp1n", "xmp2p", "xmp2n"),
        "switches": fingers,
    }


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    contributors = groups(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    circuit, source, gains, splits, errors = [], [], [], [], []
    for label in ("a", "b"):
        noise, gain, z_side = phase(run, label)
        circuit.append(noise)
        gains.append(gain)
        # both sidebands of the 100 ohm differential source
        source.append(2 * 4 * BOLTZMANN * T0 * 2 * R_SOURCE * gain ** 2)
        print(f"phase_{label}_zif_ohm = {z_side:.2f}")

        try:
            values = noise_split.read_contributions(run / f"contrib_phase{label}.txt")
            if not math.isclose(values[noise_split.TOTAL], noise, rel_tol=1e-6):
                raise SystemExit(f"phase {label}: the contribution list is from another run")
            split, error = noise_split.split(values, contributors)
        except noise_split.NoiseSplitError as problem:
            raise SystemExit(f"phase {label}: {problem}") from None
        splits.append(split)
        errors.append(error)
    nf = 10 * math.log10(1 + np.mean(circuit) / np.mean(source))
    print(f"output_noise_nv_rthz = {math.sqrt(np.mean(circuit)) * 1e9:.2f}")
    print(f"emf_gain_db = {20 * math.log10(np.mean(gains)):.2f}")
    print(f"nf_dsb_db = {nf:.2f}")

    # contributor shares of the circuit's output noise, phase means of V^2/Hz
    for name in splits[0]:
        share = np.mean([split[name] for split in splits]) / np.mean(circuit)
        print(f"share_{name}_pct = {100 * share:.2f}")
    share = np.mean(source) / (np.mean(circuit) + np.mean(source))
    print(f"share_source_pct = {100 * share:.3f}")
    print(f"split_sum_error_pct = {100 * max(abs(error) for error in errors):.3f}")
    switch_noise = np.mean([split["switches"] for split in splits])
    print(f"switch_noise_nv_rthz = {math.sqrt(switch_noise) * 1e9:.2f}")


if __name__ == "__main__":
    main()
