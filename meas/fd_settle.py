import argparse
import sys

from meas.settle import settling_time
from meas.table import MeasureError, crossings, read_columns, value_at

START_LEVEL = 0.7
BEFORE = 5e-9
COLUMNS = ["v(p2_fall)", "y1d_fall", "y1c_fall", "y2d_fall", "v(ch_f)"]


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
    parser.add_argument("table", help="wrdata file with " + ", ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, (phase, output, common, _, chopper) = read_columns(options.table, COLUMNS)
        settle, step, initial, drift = measured_step(time, phase, output, common, chopper, options.vdd, rising=False)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"y1d_start_v = {initial:.4f}")
    print(f"step_v = {step:.5f}")
    print(f"y1c_swing_mv = {drift * 1e3:.2f}")
    print(f"t_settle_ns = {settle * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
