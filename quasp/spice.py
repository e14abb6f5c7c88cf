import os
import re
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


def parents(*names):
    """.include lines for parent cells, which signoff does not hand over."""
    return "\n".join(f".include {CELLS / (name + '.spice')}" for name in names)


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
