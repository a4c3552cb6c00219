import argparse
import sys

from meas.table import MeasureError, crossings, read_columns, value_at

COLUMNS = ["v(p2)", "v(ch)", "sum_cm", "tail_room", "sum_p", "sum_n", "chop_a", "chop_b", "cross_a", "cross_b"]
BEFORE = 20e-9
READINGS = 2


def headroom(time, columns, vdd):
    """Op-amp 1's tail headroom and the least overdrive of the switches that conduct at its
    summing nodes, read 20 ns before each of the last two p2 falls, one in each chopper state."""
    phase, chopper, common, tail, sum_p, sum_n, chop_a, chop_b, cross_a, cross_b = columns
    ends = crossings(time, phase, vdd / 2, rising=False)
    if len(ends) < READINGS:
        raise MeasureError(f"p2 falls {len(ends)} times, at least {READINGS} are needed")
    moments = [end - BEFORE for end in ends[-READINGS:]]
    states = [value_at(time, chopper, when) > vdd / 2 for when in moments]
    if len(set(states)) != 2:
        raise MeasureError("ch does not change between the last two periods, so one chopper state is not read")
    rooms, drives, levels = [], [], []
    for when, straight in zip(moments, states):
        rooms.append(value_at(time, tail, when))
        chosen = (chop_a, chop_b) if straight else (cross_a, cross_b)
        drives += [value_at(time, column, when) for column in (sum_p, sum_n) + chosen]
        levels.append(value_at(time, common, when))
    return min(rooms), min(drives), levels[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="tail headroom and switch overdrive from fd_headroom")
    parser.add_argument("table", help="wrdata file with " + ", ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vin-cm", type=float, required=True)
    parser.add_argument("--vgnd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, columns = read_columns(options.table, COLUMNS)
        room, drive, level = headroom(time, columns, options.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sum_cm_v = {level:.4f}")
    print(f"sum_cm_error_mv = {(level - (options.vgnd + 0.9 - options.vin_cm)) * 1e3:.2f}")
    print(f"tail_headroom_mv = {room * 1e3:.1f}")
    print(f"switch_overdrive_mv = {drive * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
