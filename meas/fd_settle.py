import argparse
import sys

from meas.settle import settling_time
from meas.table import MeasureError, crossings, read_columns, value_at

START_LEVEL = 0.7
BEFORE = 5e-9
SIDES = ("rise", "fall")


def columns_of(side):
    return [f"v(p2_{side})", f"y1d_{side}", f"y1c_{side}", f"y2d_{side}", f"v(ch_{side[0]})"]


def measured_step(time, phase, output, common, chopper, vdd, rising):
    """Settling of the last p2 in the record, which must start from |y1d| of at least 0.7 V of the
    other sign and follow a chopper swap in the gap before it."""
    edges = crossings(time, phase, vdd / 2, rising=True)
    if len(edges) < 2:
        raise MeasureError(f"p2 rises {len(edges)} times, where the bench needs its start and the step")
    start, before = edges[-1], edges[-2]
    initial = value_at(time, output, start - BEFORE)
    if (initial < 0) != rising or abs(initial) < START_LEVEL:
        raise MeasureError(f"y1d is {initial:.3f} V before the {'rising' if rising else 'falling'} step, "
                           f"not beyond {'-' if rising else '+'}{START_LEVEL} V")
    swaps = [edge for level in (True, False) for edge in crossings(time, chopper, vdd / 2, rising=level)
             if before < edge < start]
    if not swaps:
        raise MeasureError("ch does not change before the measured p2, so the chopper swap is not in the step")
    chosen = [index for index, when in enumerate(time) if when >= start - 2 * BEFORE]
    part = [time[index] for index in chosen]
    settle, step = settling_time(part, [phase[index] for index in chosen], [output[index] for index in chosen],
                                 vdd, rising)
    drift = max(abs(common[index] - common[chosen[0]]) for index in chosen)
    return settle, step, initial, drift


def main(argv=None):
    parser = argparse.ArgumentParser(description="differential settling of integrator 1 from fd_settle_int1")
    parser.add_argument("table", help="wrdata file with " + ", ".join(columns_of("rise") + columns_of("fall")))
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, values = read_columns(options.table, columns_of("rise") + columns_of("fall"))
        results = {}
        for number, side in enumerate(SIDES):
            phase, output, common, _, chopper = values[5 * number:5 * number + 5]
            results[side] = measured_step(time, phase, output, common, chopper, options.vdd, side == "rise")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for side, (settle, step, initial, drift) in results.items():
        print(f"y1d_start_{side}_v = {initial:.4f}")
        print(f"step_{side}_v = {step:.5f}")
        print(f"y1c_drift_{side}_mv = {drift * 1e3:.2f}")
        print(f"t_settle_{side}_ns = {settle * 1e9:.2f}")
    print(f"t_settle_ns = {max(result[0] for result in results.values()) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
