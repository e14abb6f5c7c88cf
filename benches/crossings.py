#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/quasp_crossings.toml"
BENCHES = ["frontend", "trimstep", "vco", "sense"]
OUT = "build/crossings"
SAMPLES = 2  # the fewest that signoff sim runs for a row with mismatch samples

FIGURES = re.compile(r"^(\S+) (\S+)(?: \S+)*: (\S+=.*)$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def crossings(config):
    """The corners that the crossings configuration adds to the ones it includes."""
    corners = tomllib.loads((ROOT / config).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"crossings: {config} adds no corner")
    return [(corner["name"], corner["temp"]) for corner in corners]


def sampled_benches(config):
    """Benches with a row that has mismatch samples, through the configuration's includes."""
    data = tomllib.loads((ROOT / config).read_text())
    benches = {spec["figure"].split(".")[0] for spec in data.get("spec", []) if spec.get("samples")}
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        benches |= sampled_benches(included)
    return benches


def run(config, bench, corner, temp, out, sampled):
    """One bench at one crossing and its own temperature, through signoff sim."""
    folder = f"{out}/{bench}-{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"temp={temp:g}", "-j", "1",
               "--out", folder]
    if bench in sampled:
        command += ["--samples", str(SAMPLES)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(result.stdout)
    return {"bench": bench, "corner": corner, "temp": temp, "cpu": cpu, "log": f"{folder}/sim.log",
            "code": result.returncode, **parse(result.stdout, bench, result.returncode)}


def parse(text, bench, code):
    """The bench's figures and row verdicts from signoff sim's output.

    signoff sim exits 1 when a row is missed, so any other non-zero exit, or an output with no
    figures or no rows, is a failed run.
    """
    figures, rows = [], []
    for line in text.splitlines():
        found = FIGURES.match(line)
        if found and found.group(1) == bench:
            figures.append(found.group(3))
        found = ROW.match(line)
        if found:
            rows.append(found.groups())
    missed = any(not status.startswith("met") for _, status, _ in rows)
    failed = not figures or not rows or code not in (0, 1) or (code == 1 and not missed)
    return {"figures": "; ".join(figures), "rows": rows, "failed": failed}


def table(results, config):
    lines = [
        "# Crossing runs",
        "",
        f"Each bench ran once through `signoff sim {config}` at each crossing and its own temperature, "
        f"on the schematic, with {SAMPLES} mismatch samples for a bench whose rows have samples.",
        "",
        "| Bench | Crossing | Row | Status | Result | CPU s |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        where = f"{result['corner']} ({result['temp']:g} C)"
        if result["failed"]:
            lines.append(f"| {result['bench']} | {where} | | run failed (exit {result['code']}) | "
                         f"see {result['log']} | {result['cpu']:.0f} |")
        for name, status, text in result["rows"]:
            lines.append(f"| {result['bench']} | {where} | {name} | {status} | {text} | {result['cpu']:.0f} |")
    lines += ["", "## Figures", ""]
    for result in results:
        lines.append(f"- {result['bench']} at {result['corner']}: {result['figures'] or 'none'}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    options = parser.parse_args()

    sampled = sampled_benches(options.config)
    results = []
    for bench in options.benches:
        for corner, temp in crossings(options.config):
            print(f"crossings: {bench} at {corner}, {temp:g} C", flush=True)
            results.append(run(options.config, bench, corner, temp, options.out, sampled))
    report = ROOT / options.out / "results.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(table(results, options.config))
    print(report.read_text())

    # A run that failed or a row that was missed fails the target, after the table is written.
    failed = [f"{result['bench']} at {result['corner']}" for result in results if result["failed"]]
    missed = [f"{result['bench']} {name} at {result['corner']}" for result in results
              for name, status, _ in result["rows"] if not status.startswith("met")]
    if failed:
        print(f"crossings: FAILED runs: {', '.join(failed)}", file=sys.stderr)
    if missed:
        print(f"crossings: rows not met: {', '.join(missed)}", file=sys.stderr)
    sys.exit(1 if failed or missed else 0)


if __name__ == "__main__":
    main()
