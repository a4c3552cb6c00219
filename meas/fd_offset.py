import argparse
import sys

from meas.table import MeasureError, crossings, read_columns, value_at

A1 = 0.25
LEAST = 6
COLUMNS = ["v(p1)", "v(chop)", "y1d"]


def slope(points):
    """Least-squares slope of (period, level) points, volts a period."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("the readings all fall in one period")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def readings(time, phase, chop, output, vdd):
    """y1d at the end of each p1: chopped, every second period from the second on, so that each
    reading has the same chopper state; unchopped, every period after the first with chop low."""
    ends = crossings(time, phase, vdd / 2, rising=False)
    chopped = [(number, when) for number, when in enumerate(ends, start=1) if value_at(time, chop, when) > vdd / 2]
    unchopped = [(number, when) for number, when in enumerate(ends, start=1) if value_at(time, chop, when) < vdd / 2]
    chosen = {"chopped": chopped[1::2], "unchopped": unchopped[1:]}
    for name, points in chosen.items():
        if len(points) < LEAST:
            raise MeasureError(f"{len(points)} {name} readings of y1d, at least {LEAST} are needed")
    return {name: [(number, value_at(time, output, when)) for number, when in points]
            for name, points in chosen.items()}


def offsets(time, phase, chop, output, vdd, gain=A1):
    """Input-referred offset of each mode, volts: the drift of y1d a period over a1. A positive
    offset at the p-side op-amp input makes y1d fall, since it takes charge from side p's Ci."""
    return {name: -slope(points) / gain for name, points in readings(time, phase, chop, output, vdd).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrator 1 offset from the fd_offset waveforms")
    parser.add_argument("table", help="wrdata file with " + ", ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, (phase, chop, output) = read_columns(options.table, COLUMNS)
        found = offsets(time, phase, chop, output, options.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"offset_uv = {found['chopped'] * 1e6:.3f}")
    print(f"offset_unchopped_uv = {found['unchopped'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
