import argparse
import sys
import tomllib

from .linear import KEYS, LinearLoop, pole_time_constant_s


def read_parameters(path):
    """The linear loop's parameters from a TOML file holding exactly KEYS."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not valid TOML: {error}") from error
    unknown = sorted(set(data) - set(KEYS))
    missing = [key for key in KEYS if key not in data]
    if unknown:
        raise ValueError(f"unknown key {unknown[0]} in {path}")
    if missing:
        raise ValueError(f"missing key {missing[0]} in {path}")
    if isinstance(data["divide"], float) and data["divide"].is_integer():
        data["divide"] = int(data["divide"])
    return LinearLoop(**{key: data[key] for key in KEYS})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quasp.model",
                                     description="Closed-loop bandwidth, peaking and poles of the sampled loop.")
    parser.add_argument("parameters", help="TOML file with " + ", ".join(KEYS))
    arguments = parser.parse_args(argv)
    try:
        loop = read_parameters(arguments.parameters)
        figures = loop.report()
        poles = loop.poles()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for index, pole in enumerate(poles, 1):
        time_constant = pole_time_constant_s(pole, loop.period_s)
        print(f"pole_{index} = {pole.real:.6f}{pole.imag:+.6f}j  # |z| {abs(pole):.6f}, {time_constant * 1e9:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
