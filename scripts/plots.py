#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quasp.raw import RawError, read_tran, vector  # noqa: E402

CORNER = "tt_1v80_27c"
TEMPS = (-40, 105)
RUNS = ROOT / "build" / "runs" / "plots"
PLOTS = ROOT / "doc" / "plots"
DPI = 90
BANDS = 8
MIN_POINTS = 3

# RUNS
# Each plot reads the folder that one of these commands leaves, from the project's root.
SETTINGS = f"SIGNOFF_CORNER={CORNER} SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8"
LOOP_RUN = f"loop_{CORNER}"
VCO_RUNS = {temp: f"vco_{CORNER}_{'m' if temp < 0 else ''}{abs(temp)}c" for temp in TEMPS}
COMMANDS = {
    LOOP_RUN: f"{SETTINGS} SIGNOFF_TEMP=27 SIGNOFF_FREF_MHZ=100 SIGNOFF_DIR=$PWD/build/runs/plots/{LOOP_RUN} "
              "python3 benches/loop.py --settling-only",
    **{folder: f"{SETTINGS} SIGNOFF_TEMP={temp} SIGNOFF_DIR=$PWD/build/runs/plots/{folder} "
               "python3 benches/vco.py --curve-points 6"
       for temp, folder in VCO_RUNS.items()},
}


class PlotError(RuntimeError):
    pass


def run_file(folder, name):
    path = RUNS / folder / name
    if not path.is_file():
        raise PlotError(f"{path} is missing; make it with\n    {COMMANDS[folder]}")
    return path


def read_curves(path, temp):
    """Band, vctrl and frequency rows of one `vco --curve-points` run, checked against its corner and temperature."""
    lines = path.read_text().splitlines()
    expected = f"# {CORNER} {temp:g} C"
    if not lines or lines[0].strip() != expected:
        raise PlotError(f"{path} begins {lines[0] if lines else 'empty'!r}, not {expected!r}")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if rows.shape[1] != 3:
        raise PlotError(f"{path} has {rows.shape[1]} columns, not band, vctrl and frequency")

    curves = {}
    for band in range(BANDS):
        chosen = rows[rows[:, 0] == band]
        vctrl, frequency = chosen[:, 1], chosen[:, 2]
        if vctrl.size < MIN_POINTS:
            raise PlotError(f"{path} holds {vctrl.size} points of band {band}, {MIN_POINTS} or more expected")
        if np.any(np.diff(vctrl) <= 0) or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise PlotError(f"{path}: band {band} is not a rising vctrl sweep of positive frequencies")
        curves[band] = (vctrl, frequency)
    if rows.shape[0] != sum(vctrl.size for vctrl, _ in curves.values()):
        raise PlotError(f"{path} holds rows of bands other than 0 to {BANDS - 1}")
    return curves


def read_response(path, raw_path):
    """Phase error per reference cycle of the settling run and of the model, in ps."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["#", "run_ps", "model_ps"]:
        raise PlotError(f"{path} lacks its 'run_ps model_ps' header")
    # A failed later run leaves the old response beside a newer raw file.
    if path.stat().st_mtime < raw_path.stat().st_mtime:
        raise PlotError(f"{path} is older than {raw_path}, so that run did not finish")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if rows.shape[1] != 2 or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise PlotError(f"{path} is not two finite columns of at least two cycles")
    return rows[:, 0], rows[:, 1]


# PLOTS
def tuning_curves():
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for temp, style in zip(TEMPS, ("--", "-")):
        curves = read_curves(run_file(VCO_RUNS[temp], "curves.txt"), temp)
        for band, (vctrl, frequency) in curves.items():
            axis.plot(vctrl, frequency, style, marker="o", markersize=3, color=f"C{band}",
                      label=f"band {band}" if temp == TEMPS[-1] else None)

    axis.axhline(600, color="grey", linestyle=":", linewidth=0.8)
    axis.axhline(800, color="grey", linestyle=":", linewidth=0.8)
    axis.text(0.02, 0.03, f"solid {TEMPS[1]} C, dashed {TEMPS[0]} C", transform=axis.transAxes, fontsize=8)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ph0 frequency (MHz)")
    axis.set_title(f"Ring tuning curves, schematic, {CORNER}, vco bench", fontsize=10)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_curves.png", dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def lock_transient():
    raw_path = run_file(LOOP_RUN, "settling.raw")
    run, model = read_response(run_file(LOOP_RUN, "response.txt"), raw_path)
    try:
        plot = read_tran(raw_path)
        time = vector(plot, "time")
        nodes = {node: vector(plot, f"v({node})") for node in ("vctrl", "vbp")}
    except RawError as error:
        raise PlotError(f"{raw_path}: {error}") from None

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    cycles = np.arange(1, run.size + 1)
    top.plot(cycles, run, ".-", markersize=3, label="run")
    top.plot(cycles, model, "--", label="model")
    top.axhline(0, color="grey", linestyle=":", linewidth=0.8)
    top.set_xlabel("reference cycle after preset release")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Settling from preset, loop bench, {CORNER}\n"
                  "schematic front end, fitted stand-in for ring and divider", fontsize=10)
    top.legend(fontsize=8)

    bottom.plot(time * 1e9, nodes["vbp"], label="vbp", color="C1", linewidth=0.5, alpha=0.7)
    bottom.plot(time * 1e9, nodes["vctrl"], label="vctrl", color="C0", linewidth=1.2)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "lock_transient.png", dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


PLOTTERS = {"tuning_curves": tuning_curves, "lock_transient": lock_transient}


def main(names):
    unknown = [name for name in names if name not in PLOTTERS]
    if unknown:
        raise PlotError(f"no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTTERS)}")
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in names or PLOTTERS:
        PLOTTERS[name]()
        path = PLOTS / f"{name}.png"
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1e3:.0f} kB")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
