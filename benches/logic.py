#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests" / "logic"))

import runner  # noqa: E402


def main():
    folder = runner.workdir()
    try:
        unknown = runner.parse_reset_log(runner.run_reset_test(folder))
        results, record = runner.run_cocotb(folder)
        failures, checks = runner.count_failures(results, record, runner.case_names())
    except runner.BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
