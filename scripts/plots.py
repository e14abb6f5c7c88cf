#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from quasp import measure  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

import loop  # noqa: E402

CORNER = "tt_1v80_27c"
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"


def run_folder(bench, suffix="", corner=CORNER):
    """The folder `signoff sim` left for one bench and corner."""
    folder = RUNS / f"quasp.sim.{bench}" / "spec" / bench / f"{corner}{suffix}"
    if not folder.is_dir():
        raise SystemExit(f"no {bench} run in {folder}: run `make {bench}` first")
    return folder


def lock_transient():
    folder = run_folder("loop")
    plot = read_tran(folder / "loop.raw")
    time = vector(plot, "time")
    vdd = 1.8
    ref_edges = measure.crossings(time, vector(plot, "v(ref)"), vdd / 2, "rise")
    fb_edges = measure.crossings(time, vector(plot, "v(fb)"), vdd / 2, "rise")
    after = measure.window(ref_edges, loop.PRESET_END, time[-1] - loop.REFERENCE_PERIOD / 2)
    # Nearest feedback edge, shown wrapped into half a period while the loop slips cycles
    errors = np.array([fb_edges[np.argmin(abs(fb_edges - edge))] - edge for edge in after])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(after * 1e9, errors * 1e12, ".-", markersize=3)
    top.axhline(100, color="grey", linestyle=":")
    top.axhline(-100, color="grey", linestyle=":")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Acquisition from preset, transistor loop, {CORNER}")
    bottom.plot(time * 1e9, vector(plot, "v(xpll.vctrl)"), label="vctrl")
    bottom.plot(time * 1e9, vector(plot, "v(xpll.vbp)"), label="vbp", alpha=0.6)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "lock_transient.png", dpi=90)


def read_curves(folder):
    """Band tables that the vco bench wrote to its log: 'CORNER TEMP C band B: V V F MHz ...'."""
    curves = {}
    pattern = re.compile(r"band (\d): (.*)$")
    for line in (folder / "command.log").read_text().splitlines():
        match = pattern.search(line)
        if not match:
            continue
        pairs = re.findall(r"([-\d.]+) V ([-\d.]+) MHz", match.group(2))
        curves[int(match.group(1))] = ([float(v) for v, _ in pairs], [float(f) * 1e6 for _, f in pairs])
    if len(curves) != 8:
        raise SystemExit(f"{folder / 'command.log'} holds {len(curves)} band tables, not 8")
    return curves


def tuning_curves():
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for temp, style in ((-40, "--"), (105, "-")):
        curves = read_curves(run_folder("vco", f"_temp_{temp}"))
        for band, (vctrl, frequency) in sorted(curves.items()):
            axis.plot(vctrl, np.asarray(frequency) / 1e6, style, marker="o", markersize=3,
                      color=f"C{band}", label=f"band {band}" if temp == 105 else None)
    axis.text(0.02, 0.96, "solid 105 C, dashed -40 C", transform=axis.transAxes, va="top", fontsize=8)
    axis.axhline(600, color="grey", linestyle=":")
    axis.axhline(800, color="grey", linestyle=":")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Ring tuning curves, transistors, {CORNER}")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_curves.png", dpi=90)


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[1:] or ["tuning_curves", "lock_transient"]:
        globals()[name]()
