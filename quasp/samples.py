import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


class SampleError(ValueError):
    pass


def figures(text):
    """The figures a bench printed, one "name = number" a line, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            raise SampleError(f"figure {name} = {value!r} is not a number") from None
        if name in found:
            raise SampleError(f"figure {name} is printed twice")
        found[name] = number
    return found


def sample_runs(folder, bench):
    """The run folders of a bench's samples under a signoff sim out folder, by condition and sample."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise SampleError(f"{runs} is missing")
    found = []
    for run in runs.iterdir():
        match = SAMPLE.match(run.name)
        if run.is_dir() and match:
            found.append((match[1], int(match[2]), run))
    if not found:
        raise SampleError(f"{runs} holds no sample runs")
    return [run for _, _, run in sorted(found)]


def sample_figures(folder, bench, names):
    """The named figures of each sample run, and the runs that lack one, with the reason."""
    if not names:
        raise SampleError("no figures named")
    rows, failed = [], []
    for run in sample_runs(folder, bench):
        log = run / "command.log"
        if not log.is_file():
            failed.append((run.name, "no command.log"))
            continue
        try:
            values = figures(log.read_text())
        except SampleError as error:
            failed.append((run.name, str(error)))
            continue
        missing = [name for name in names if name not in values]
        if missing:
            failed.append((run.name, f"printed no {', '.join(missing)}"))
            continue
        rows.append((run.name, [values[name] for name in names]))
    return rows, failed


def markdown(names, rows, failed):
    """A table with a line per run, and a line per failed run after it."""
    lines = ["| run | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    lines += [f"| {run} | " + " | ".join(f"{value:.6g}" for value in values) + " |" for run, values in rows]
    lines += [f"failed: {run}: {reason}" for run, reason in failed]
    return "\n".join(lines)
