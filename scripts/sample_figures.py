#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import samples  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="The figures of each sample run that signoff sim left in an out folder.")
    parser.add_argument("out", help="the out folder of signoff sim")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    options = parser.parse_args()
    try:
        rows, failed = samples.sample_figures(options.out, options.bench, options.figures)
    except samples.SampleError as error:
        print(f"sample_figures: {error}", file=sys.stderr)
        return 1
    print(samples.markdown(options.figures, rows, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
