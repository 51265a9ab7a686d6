#!/usr/bin/env python3
"""Review runs of the calibration bench: one signoff sim sweep, its figures in a table, a verdict.

Examples:
    review.py strobe --at clk_delay=0,103e-12,206e-12,310e-12 --code-spread 1
    review.py extracted --compare-schematic --duty-gap 0.3
    review.py extracted_tight --config benches/review_tight.toml --compare-schematic --duty-gap 0.3
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunsub.figures import FigureError, read_figures  # noqa: E402
from bunsub.revision import revision  # noqa: E402

SHOWN = ["code", "duty_pct", "duty_dp_glo_pct", "duty_dp_glob_pct", "duty_dn_glo_pct", "duty_dn_glob_pct",
         "gate_pp_glo_v", "gate_pp_glob_v", "duty_step_pct", "settle_ns"]
DUTY_ROW = (46.0, 54.0)


def sweep(name, at, corner, schematic, jobs, config):
    out = ROOT / "build" / "review" / (name + ("_schematic" if schematic else ""))
    command = ["signoff", "sim", config, "calibration", "--corner", corner,
               "--samples", "0", "--out", str(out), "-j", str(jobs)]
    if at:
        command += ["--at", at]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "review_sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "review_sim.log").write_text(result.stdout + result.stderr)
    (out / "revision").write_text(revision() + "\n")
    logs = sorted((out / "spec" / "calibration").glob("*/command.log"))
    if not logs:
        raise SystemExit(f"no calibration run under {out}: see {out / 'review_sim.log'}")
    runs = {}
    for log in logs:
        try:
            runs[log.parent.name] = read_figures(log.read_text(), SHOWN)
        except FigureError as error:
            raise SystemExit(f"{log}: {error}")
    return runs


def table(title, runs):
    print(f"== {title} (revision {revision()})")
    print("| run | " + " | ".join(SHOWN) + " |")
    print("|---" * (len(SHOWN) + 1) + "|")
    for run, figures in runs.items():
        print(f"| {run} | " + " | ".join(f"{figures[k]:g}" for k in SHOWN) + " |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--at", default="")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/bunsub.toml")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--code-spread", type=int, help="largest allowed spread of the final code")
    parser.add_argument("--compare-schematic", action="store_true")
    parser.add_argument("--duty-gap", type=float, help="largest allowed duty gap, layout against schematic")
    options = parser.parse_args()

    runs = sweep(options.name, options.at, options.corner, False, options.jobs, options.config)
    table(options.name, runs)
    faults = []
    for run, figures in runs.items():
        for key in SHOWN:
            if re.fullmatch(r"duty_.*pct", key) and key != "duty_step_pct":
                if not DUTY_ROW[0] <= figures[key] <= DUTY_ROW[1]:
                    faults.append(f"{run}: {key} {figures[key]:.2f} % outside the duty row")
    if options.code_spread is not None:
        codes = [f["code"] for f in runs.values()]
        if max(codes) - min(codes) > options.code_spread:
            faults.append(f"final code spreads from {min(codes):g} to {max(codes):g}")
    if options.compare_schematic:
        reference = sweep(options.name, options.at, options.corner, True, options.jobs, options.config)
        table(options.name + ", schematic", reference)
        for run, figures in runs.items():
            if run not in reference:
                faults.append(f"{run}: no schematic run to compare")
                continue
            gap = abs(figures["duty_pct"] - reference[run]["duty_pct"])
            print(f"duty gap at {run}: {gap:.3f} %")
            if options.duty_gap is not None and gap > options.duty_gap:
                faults.append(f"{run}: duty differs by {gap:.3f} % from the schematic")
    for fault in faults:
        print(f"review miss: {fault}")
    print(f"review {options.name}: {'MET' if not faults else 'MISSED'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
