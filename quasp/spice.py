import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# Leaf cells, in the order signoff lists them; parents are included by the benches.
LEAVES = [
    "qsp_pfd", "qsp_cp", "qsp_bias", "qsp_loop_filter", "qsp_delay", "qsp_preset",
    "qsp_tspc_div2", "qsp_div2", "qsp_phase_buffer", "qsp_mux", "qsp_dsc", "qsp_comparator",
]

CORNERS = {
    "tt_1v80_27c": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
    "ss_1v71_105c": ("ss", "high", "high", "high", "high", 1.71, 105),
    "ff_1v89_m40c": ("ff", "low", "low", "low", "low", 1.89, -40),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*fatal", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner name, supply and temperature of this run (signoff's, else typical)."""
    name = os.environ.get("SIGNOFF_CORNER", "tt_1v80_27c")
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS.get(name, CORNERS["tt_1v80_27c"])[5]))
    temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS.get(name, CORNERS["tt_1v80_27c"])[6]))
    return name, vdd, temp


def own_header(name, workdir, temp=None):
    """Model header for the project's own tests, written from the kit's combined library."""
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    process, res, cap, rc_res, rc_cap, vdd, corner_temp = CORNERS[name]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = pdk / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SimulationError(f"kit models not found under {combined}")
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{rc_res}__cap_{rc_cap}.spice",
        f".include {combined}/rescap/res_{rc_res}__cap_{rc_cap}__lin.spice",
        ".option seed=1",
        f".temp {corner_temp if temp is None else temp}",
        f".param vdd={vdd}",
    ]
    path = Path(workdir) / f"header_{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def own_netlist(workdir, leaves=None):
    """The leaf cells as one file, as signoff hands them to a bench."""
    text = []
    for leaf in LEAVES if leaves is None else leaves:
        cell = CELLS / f"{leaf}.spice"
        if not cell.exists():
            raise SimulationError(f"missing cell {cell}")
        text.append(cell.read_text())
    path = Path(workdir) / "cells.spice"
    path.write_text("\n".join(text))
    return path


def checked_netlist(netlist, leaves=None):
    """signoff's netlist, which must define every leaf the bench simulates.

    signoff hands over only the cells a bench lists, so a leaf missing here means the bench's
    cell list is short, and filling it from cells/ would hide a drawn block behind its schematic.
    """
    defined = {name.lower() for name in
               re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.IGNORECASE | re.MULTILINE)}
    missing = [leaf for leaf in (LEAVES if leaves is None else leaves) if leaf.lower() not in defined]
    if missing:
        raise SimulationError(f"{netlist} lacks {', '.join(missing)}: list them in the bench's cell")
    return netlist


def includes(workdir, leaves=None):
    """Header and leaf netlist: signoff's when it runs the bench, else the project's own."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        for path in (header, netlist):
            if not Path(path).is_file():
                raise SimulationError(f"signoff file missing: {path}")
        return Path(header), checked_netlist(Path(netlist), leaves)
    name, _, temp = corner()
    return own_header(name, workdir, temp), own_netlist(workdir, leaves)


def workdir(default_name):
    """signoff's run folder, else build/runs/NAME under the project."""
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / default_name)
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(deck, directory, name, raws=()):
    """Run one deck in batch mode; fail on any error line or a missing raw file."""
    directory = Path(directory)
    (directory / ".spiceinit").write_text(SPICEINIT)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    for raw in raws:
        (directory / raw).unlink(missing_ok=True)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=directory, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    for line in result.stdout.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SimulationError(f"{deck_path}: {line.strip()}")
    for raw in raws:
        if not (directory / raw).is_file():
            raise SimulationError(f"{deck_path} wrote no {raw}")
    return result.stdout


class Session:
    """One ngspice in pipe mode holding one deck, for runs that need Python between them.

    The deck is parsed once. Each batch of commands ends on an echoed marker, and everything
    ngspice prints goes to NAME.log in the folder, after the commands that caused it.
    """

    PROMPT = re.compile(r"^ngspice \d+ -> ")
    UNKNOWN = re.compile(r"no such command", re.IGNORECASE)

    def __init__(self, deck, directory, name):
        self.directory = Path(directory)
        self.name = name
        (self.directory / ".spiceinit").write_text(SPICEINIT)
        self.deck_path = self.directory / f"{name}.sp"
        self.deck_path.write_text(deck)
        self.log = open(self.directory / f"{name}.log", "w")
        self.batches = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.directory, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
        )
        try:
            self.run([f"source {self.deck_path.name}"])
        except SimulationError:
            self.close()
            raise

    def run(self, commands, raws=()):
        """Run commands; fail on any error line, an unknown command, an early end or a missing raw file."""
        for raw in raws:
            (self.directory / raw).unlink(missing_ok=True)
        self.batches += 1
        marker = f"@@{self.name} {self.batches}"
        self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"ngspice ended during {self.deck_path}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(self.PROMPT.sub("", line))
        for line in lines:
            if self.UNKNOWN.search(line) or any(pattern.search(line) for pattern in ERROR_PATTERNS):
                raise SimulationError(f"{self.deck_path}: {line.strip()}")
        for raw in raws:
            if not (self.directory / raw).is_file():
                raise SimulationError(f"{self.deck_path} wrote no {raw}")
        return "".join(lines)

    def close(self):
        """End ngspice and wait for it, so its CPU time counts in cpu_seconds."""
        if self.process.poll() is None:
            self.process.communicate("quit\n")
        self.log.close()


TIME_POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)


def time_points(log):
    """Time points of each transient in an ngspice log whose deck runs 'rusage tranpoints' after it."""
    found = [int(points) for points in TIME_POINTS.findall(log or "")]
    if not found:
        raise SimulationError("the log holds no transient's time points")
    return found


def parents(*names):
    """.include lines for parent cells, which signoff does not hand over."""
    return "\n".join(f".include {CELLS / (name + '.spice')}" for name in names)


def cpu_seconds():
    """CPU time of the simulators this process has run."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# KIT MISMATCH

KIT = "sky130_fd_pr__"
ASSIGNMENT = re.compile(r"(?<![\w.])\w+\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
MULT = re.compile(r"(?<![\w.])mult\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s[$;]")
EXPRESSION_MARKS = "{}'"


def _content(line):
    found = INLINE_COMMENT.search(line)
    return line[:found.start()] if found else line


def _cards(lines):
    """Each card as the numbers of its lines, with the subcircuit it lies in (None at the top)."""
    cards, open_cells = [], []
    for number, line in enumerate(lines):
        words = _content(line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not cards:
                raise SimulationError(f"line {number + 1} continues no card")
            cards[-1][1].append(number)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SimulationError(f"line {number + 1}: a .subckt without a name")
            open_cells.append(words[1].lower())
        elif keyword == ".ends":
            if not open_cells:
                raise SimulationError(f"line {number + 1}: an .ends with no .subckt open")
            open_cells.pop()
        cards.append((open_cells[-1] if open_cells else None, [number]))
    if open_cells:
        raise SimulationError(f"subcircuit {open_cells[-1]} has no .ends")
    return cards


def kit_devices(text):
    """The kit devices of a netlist as (subcircuit, instance, line numbers of the card)."""
    lines = text.splitlines()
    devices = []
    for cell, numbers in _cards(lines):
        card = " ".join(_content(lines[number]).lstrip().lstrip("+") for number in numbers)
        words = ASSIGNMENT.sub(" ", card).split()
        if cell is not None and words[0][0] in "xX" and len(words) > 1 and words[-1].lower().startswith(KIT):
            devices.append((cell, words[0], numbers))
    return devices


def _scaled(value, factor):
    try:
        return f"{float(value) * factor:.12g}"
    except ValueError:
        return f"{{({value.strip(EXPRESSION_MARKS)})*{factor:.12g}}}"


def without_mismatch(text, cells, factor):
    """The netlist with the kit devices of the named subcircuits given factor times their mult.

    The kit divides every mismatch term of its fets, poly resistors and MIM capacitors by the square
    root of mult and uses mult nowhere else, so a large factor switches those devices' mismatch off
    and leaves their sizes and m as they were.
    """
    wanted = {cell.lower() for cell in cells}
    lines = text.splitlines()
    defined = {cell for cell, _ in _cards(lines) if cell is not None}
    missing = sorted(wanted - defined)
    if missing:
        raise SimulationError(f"the netlist lacks {', '.join(missing)}")
    for cell, _, numbers in kit_devices(text):
        if cell not in wanted:
            continue
        for number in numbers:
            line = lines[number]
            found = MULT.search(_content(line))
            if found:
                lines[number] = line[:found.start(1)] + _scaled(found[1], factor) + line[found.end(1):]
                break
        else:
            line = lines[numbers[-1]]
            content = _content(line)
            lines[numbers[-1]] = f"{content.rstrip()} mult={factor:.12g}{line[len(content):]}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# COMMITTED DECKS

DECKS = ROOT / "benches"
CORNER_INCLUDE = "../build/header.spice"
CELLS_INCLUDE = "../build/cells.spice"
SETTING = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def hand_includes(name):
    """The corner's models and the leaf cells where the committed decks include them, and the
    benches' start-up file beside the decks, so that a deck runs by hand in benches/."""
    header = (DECKS / CORNER_INCLUDE).resolve()
    header.parent.mkdir(parents=True, exist_ok=True)
    own_header(name, header.parent).replace(header)
    own_netlist((DECKS / CELLS_INCLUDE).resolve().parent)
    (DECKS / ".spiceinit").write_text(SPICEINIT)
    return header


def bench_deck(path, header, netlist, parameters):
    """A committed deck's text with its parameters set, to run in another folder.

    The deck includes the corner's models and the leaf cells as ../build/header.spice and
    ../build/cells.spice, which become header and netlist, and every other relative include is
    taken from the deck's own folder. Each parameter must be set on exactly one .param line.
    """
    path = Path(path)
    found = {name: 0 for name in parameters}

    def setting(match):
        if match[1] not in parameters:
            return match[0]
        found[match[1]] += 1
        return f"{match[1]}={parameters[match[1]]}"

    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            target = line.split(None, 1)[1].strip().strip('"')
            if target == CORNER_INCLUDE:
                target = Path(header).resolve()
            elif target == CELLS_INCLUDE:
                target = Path(netlist).resolve()
            elif not Path(target).is_absolute():
                target = (path.parent / target).resolve()
            line = f".include {target}"
        elif keyword == ".param":
            line = SETTING.sub(setting, line)
        lines.append(line)
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise SimulationError(f"{path.name} sets {wrong[0]} on {found[wrong[0]]} .param lines, needs one")
    return "\n".join(lines) + "\n"


def initial_levels(plot, skip=()):
    """Every node's level at a transient's first point, by name, without the nodes in skip and the
    devices' own internal nodes."""
    if not plot or "time" not in plot:
        raise SimulationError("initial levels need a transient plot")
    levels = {}
    for name, values in plot.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name and name[2:-1] not in skip:
            levels[name[2:-1]] = float(values[0])
    if not levels:
        raise SimulationError("the plot holds no node levels")
    return levels


def nodeset_lines(levels, per_line=8):
    """.nodeset lines for levels, a few nodes a line."""
    items = [f"v({node})={value:.6g}" for node, value in sorted(levels.items())]
    return [".nodeset " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]
