#!/usr/bin/env python3
"""The datasheet's plots, each with its limits drawn and its worst value printed.

--run takes the clone that CI ran in, --crossed the folder of make crossed,
--sweep the model bench's run folders of make model-sweep, and --layout draws
the cells that make layout wrote."""

import argparse
import csv
import importlib.util
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunsub import figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLES = [f"tt_sample_{k}" for k in range(1, 11)]
CROSSED_SEEDS = {"ss_cold_rclow": "ss -40 C\nrc low, seeds", "ff_cold_rchigh": "ff -40 C 1.89 V\nrc high, seeds"}
DUTY_ROW = (46.0, 54.0)
GAIN_ROW = 3.0
BAND_ROW = 0.0
IF_BAND = (10.0, 100.0)
LIMIT = {"color": "red", "linewidth": 0.8, "linestyle": "--"}


def tone_gains(log):
    gains = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"gain_([0-9.]+)mhz_db = (\S+)", line.strip())
        if match:
            gains[float(match.group(1))] = float(match.group(2))
    if not gains:
        raise SystemExit(f"no tone gains in {log}")
    return sorted(gains.items())


def duty(log):
    try:
        return figures.read_figures(Path(log).read_text(), ["duty_pct"])["duty_pct"]
    except (OSError, figures.FigureError) as error:
        raise SystemExit(f"{log}: {error}")


def gain_plot(run, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    worst = None
    for corner in CORNERS:
        points = tone_gains(run / "spec" / "conversion" / corner / "post.log")
        axis.semilogx([f for f, _ in points], [g for _, g in points], marker="o", markersize=3, label=corner)
        band = [p for p in points if IF_BAND[0] <= p[0] <= IF_BAND[1]]
        if not band:
            raise SystemExit(f"no tone from 10 to 100 MHz at {corner}")
        low = min(band, key=lambda p: p[1])
        if worst is None or low[1] < worst[2]:
            worst = (corner, low[0], low[1])
    axis.hlines(BAND_ROW, *IF_BAND, label="0 dB, 10 to 100 MHz", **LIMIT)
    axis.plot([20], [GAIN_ROW], marker="v", color="red", linestyle="none", label="3 dB at 20 MHz")
    axis.plot([worst[1]], [worst[2]], marker="o", markersize=9, fillstyle="none", color="black")
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Calibrated conversion gain, core and lo_drv extracted, -40 dBm a tone\n"
                   f"least in band {worst[2]:.2f} dB ({worst[0]}, {worst[1]:g} MHz, circled)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def crossed_duties(crossed):
    """Duty of every crossed mismatch seed, by corner."""
    path = crossed / "seeds" / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"no {path}")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            match = re.fullmatch(r"(\w+) sample \d+", record["where"])
            if record["row"] == "duty_mismatch" and match and match.group(1) in CROSSED_SEEDS:
                found.setdefault(match.group(1), []).append(float(record["value"]))
    for corner in CROSSED_SEEDS:
        if len(found.get(corner, [])) != 10:
            raise SystemExit(f"{path}: {len(found.get(corner, []))} duty seeds at {corner}, not 10")
    return found


def seed_duties(folder, corner):
    """Duty of a corner's ten seeds, leaving out a seed whose run printed no figure at all."""
    found = []
    for k in range(1, 11):
        log = folder / f"{corner}_sample_{k}" / "command.log"
        if not log.exists():
            raise SystemExit(f"no {log}")
        text = log.read_text()
        if not figures.read_any(text, ["duty_pct"]):
            continue
        found.append(duty(log))
    if not found:
        raise SystemExit(f"no seed at {corner} gave a duty")
    return found


def duty_plot(run, crossed, out):
    groups = [(corner, [duty(run / "spec" / "calibration" / corner / "command.log")]) for corner in CORNERS]
    groups.append(("tt, 10 seeds", [duty(run / "spec" / "calibration" / s / "command.log") for s in SAMPLES]))
    hot = seed_duties(run / "spec" / "calibration", "ff_hot")
    groups.append((f"ff 85 C, {len(hot)} of 10\nseeds", hot))
    if crossed is not None:
        groups += [(CROSSED_SEEDS[c], values) for c, values in crossed_duties(crossed).items()]
    figure, axis = plt.subplots(figsize=(6.5, 3.2), dpi=110)
    for k, (label, values) in enumerate(groups):
        axis.plot([k] * len(values), values, marker="o", markersize=4, linestyle="none",
                  color="C1" if "rc" in label else "C0")
    for level in DUTY_ROW:
        axis.axhline(level, **LIMIT)
    locked = [(v, label) for label, values in groups[:len(CORNERS) + 2] for v in values]
    worst = max(locked, key=lambda item: abs(item[0] - 50))
    title = f"Calibrated duty, worst switch. Locked corners and seeds: worst {worst[0]:.2f} % ({worst[1].replace(chr(10), ' ')})"
    crossed_values = [(v, label) for label, values in groups[len(CORNERS) + 2:] for v in values]
    if crossed_values:
        far = max(crossed_values, key=lambda item: abs(item[0] - 50))
        title += f"\ncrossed corners (orange): worst {far[0]:.2f} % ({far[1].replace(chr(10), ' ')})"
    axis.set_title(title, fontsize=8)
    axis.set_xticks(range(len(groups)), [label for label, _ in groups], fontsize=7)
    axis.set_ylabel("duty (%)")
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def sweep_plots(folder, code_png, spread_png):
    spec = importlib.util.spec_from_file_location("model_sweep", ROOT / "benches" / "model_sweep.py")
    sweep = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sweep)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    spreads = {}
    for corner in CORNERS:
        if not (folder / corner / "model_data.npz").exists():
            raise SystemExit(f"no model data for {corner} in {folder}")
        mixer, code, sizes = sweep.load(folder / corner)
        rows = sweep.code_sweep(mixer)
        left.plot([r[0] for r in rows], [r[1] for r in rows], label=corner)
        right.plot([r[0] for r in rows], [r[2] for r in rows], label=corner)
        spreads[corner] = sweep.seed_sweep(mixer, code, sizes)[0]
    for level in DUTY_ROW:
        left.axhline(level, **LIMIT)
    right.axhline(GAIN_ROW, **LIMIT)
    left.set(xlabel="code", ylabel="duty, worst switch (%)", title="Duty against code (model)")
    right.set(xlabel="code", ylabel="gain at 20 MHz (dB)", title="Conversion gain against code (model)")
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(code_png)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.boxplot([spreads[c] for c in CORNERS], whis=(0, 100))
    axis.set_xticks(range(1, len(CORNERS) + 1), CORNERS)
    axis.axhline(GAIN_ROW, **LIMIT)
    worst = min(CORNERS, key=lambda c: spreads[c].min())
    axis.set_title(f"Gain at 20 MHz over {len(spreads[worst])} mismatch seeds (model); "
                   f"worst {spreads[worst].min():.2f} dB at {worst}", fontsize=9)
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(spread_png)
    plt.close(figure)


# layers that hide the wiring when drawn solid
HIDDEN = {(64, 16), (64, 5), (122, 16), (81, 4), (93, 44), (94, 20), (95, 20), (81, 23), (235, 4), (236, 0)}


def layout_plot(gds, png, width=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layout = view.cellview(0).layout()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="the clone that .ci/run ran in")
    parser.add_argument("--crossed", type=Path, help="the folder that make crossed wrote")
    parser.add_argument("--sweep", type=Path, help="the model bench's run folders of make model-sweep")
    parser.add_argument("--layout", action="store_true", help="draw core and lo_drv from build/layout")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    if not (args.run or args.sweep or args.layout):
        parser.error("nothing to draw")

    if args.run:
        signoff = args.run / "build" / "signoff" / "bunsub"
        gain_plot(signoff, args.out / "conversion_gain.png")
        duty_plot(signoff, args.crossed, args.out / "duty.png")
    if args.sweep:
        sweep_plots(args.sweep, args.out / "model_sweep.png", args.out / "gain_spread.png")
    if args.layout:
        for cell in ("core", "lo_drv"):
            gds = ROOT / "build" / "layout" / f"{cell}.gds"
            if not gds.exists():
                raise SystemExit(f"no {gds}: run make layout")
            layout_plot(gds, args.out / f"{cell}_layout.png")


if __name__ == "__main__":
    main()
