import ast
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = ROOT / "rtl"
TOP = "qsp_ctrl"
CASES = HERE / "ctrl_cases.py"
RESET_BENCH = HERE / "reset_tb.sv"
RESET_TOP = "reset_tb"
RESET_SANITY = ("lock_seen", "calibration_seen", "self_test_seen")


class BenchError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no RTL in {RTL}")
    return files


def simulator(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


# COCOTB BENCH

def case_names(path=CASES):
    """Names of the cocotb tests in a case module: async functions under a cocotb.test decorator."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb tests in {path}")
    return names


def run_cocotb(workdir, testcase=None):
    """Build the RTL in Icarus and run the cocotb cases; returns (results.xml, checks record)."""
    from cocotb_tools.runner import get_runner

    simulator("iverilog")
    build = Path(workdir) / "cocotb"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    results = build / "results.xml"
    record = build / "checks.jsonl"
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1fs"),
                 build_args=["-g2012"], always=True, log_file=build / "build.log")
    # Only the case module's asserts are rewritten; rewriting every imported module costs seconds.
    environment = {"QSP_CHECKS": str(record), "COCOTB_REWRITE_ASSERTION_FILES": CASES.name,
                   "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    runner.test(test_module=CASES.stem, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build,
                test_dir=build, testcase=testcase, seed=1, results_xml=str(results), extra_env=environment,
                log_file=build / "sim.log")
    if not results.is_file():
        raise BenchError(f"cocotb wrote no {results}")
    return results.read_text(), record.read_text() if record.is_file() else ""


def count_failures(results_xml, record_text, expected):
    """Failed checks over the expected tests, from cocotb's results and the cases' own record.

    A test that records its failed checks adds their number. A test with no record, or missing from
    the results, adds one, as does a test that the results fail although its record has none.
    Returns (failures, checks run).
    """
    try:
        suites = ElementTree.fromstring(results_xml)
    except ElementTree.ParseError as error:
        raise BenchError(f"results are not XML: {error}") from error
    outcome = {}
    for case in suites.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise BenchError("a result without a test name")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name] = outcome.get(name, False) or failed

    records = {}
    for number, line in enumerate(record_text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name, checks, failed = entry["test"], int(entry["checks"]), list(entry["failed"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"check record line {number} is garbled: {line!r}") from error
        if name in records:
            raise BenchError(f"check record holds {name} twice")
        records[name] = (checks, failed)

    unknown = sorted(set(records) - set(expected))
    if unknown:
        raise BenchError(f"check record names an unknown test {unknown[0]}")
    failures = checks_run = 0
    for name in expected:
        if name not in outcome or name not in records:
            failures += 1
            continue
        checks, failed = records[name]
        checks_run += checks
        failures += len(failed)
        if outcome[name] and not failed:
            failures += 1
    return failures, checks_run


# RESET TEST

def run_reset_test(workdir):
    """Compile and run the Icarus reset test; returns its log."""
    iverilog = simulator("iverilog")
    vvp = simulator("vvp")
    build = Path(workdir) / "reset"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    image = build / "reset.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", RESET_TOP, str(RESET_BENCH),
                               *map(str, sources())], capture_output=True, text=True)
    (build / "build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=build)
    (build / "sim.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the reset test exited with {ran.returncode}")
    return ran.stdout


def parse_reset_log(text):
    """unknown_outputs from the reset test's log; the run must have locked, calibrated and started a test."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if match:
            if match.group(1) in values:
                raise BenchError(f"the reset test printed {match.group(1)} twice")
            values[match.group(1)] = int(match.group(2))
    for name in ("unknown_outputs", "samples", *RESET_SANITY):
        if name not in values:
            raise BenchError(f"the reset test printed no {name}")
    for name in RESET_SANITY:
        if values[name] != 1:
            raise BenchError(f"the reset test ran without {name.replace('_', ' ')}")
    if values["samples"] <= 0 or values["unknown_outputs"] < 0:
        raise BenchError("the reset test took no samples")
    return values["unknown_outputs"]


def workdir():
    # Absolute, because the reset test runs vvp from inside the folder.
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder
