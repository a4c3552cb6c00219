import argparse
import re
import sys

from meas.table import MeasureError

NAMES = ("iq_ua", "iout_up_ua", "iout_down_ua")


def read_values(path, names):
    """The last 'name = number' of each name in an ngspice log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if not matches:
            raise MeasureError(f"{path}: no value of {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {matches[-1]} is not a number") from None
    return found


def drive_ratios(quiescent, upward, downward):
    """Peak output current each way over the quiescent supply current.

    The output current is positive when the op-amp sources into the holding source. The
    upward overdrive must source and the downward one must sink.
    """
    if not quiescent > 0:
        raise MeasureError(f"quiescent current {quiescent} uA is not positive")
    if not upward > 0:
        raise MeasureError(f"the upward overdrive gives {upward} uA, so it does not source")
    if not downward < 0:
        raise MeasureError(f"the downward overdrive gives {downward} uA, so it does not sink")
    return upward / quiescent, -downward / quiescent


def main(argv=None):
    parser = argparse.ArgumentParser(description="op-amp drive ratios from the ota1_drive log")
    parser.add_argument("log")
    options = parser.parse_args(argv)
    try:
        values = read_values(options.log, NAMES)
        source, sink = drive_ratios(*(values[name] for name in NAMES))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"source_ratio = {source:.4f}")
    print(f"sink_ratio = {sink:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
