import argparse
import sys

from meas.table import MeasureError, crossings, read_columns, value_at

COLUMNS = ["v(clk)", "v(en)", "v(bs)", "v(vcm)", "v(xdut.p1)", "v(xdut.rst)", "v(xdut.y1)", "v(xdut.y2)",
           "v(ibias)", "i(vdda)"]
WAKES = 2
CLEAR = 10e-9
START_UP = 0.2e-6
WORST = {"y1_start_mv": "y1_mv", "y2_start_mv": "y2_mv", "y1_kick_mv": "y1_kick_mv", "y2_kick_mv": "y2_kick_mv"}


def first_after(times, start):
    later = [time for time in times if time > start]
    return later[0] if later else None


def clock_period(time, clock, vdd):
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) < 3:
        raise MeasureError(f"clk rises {len(edges)} times, too few for its period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def worst_distance(time, output, reference, start, end):
    """Largest distance of output from reference between start and end, in volts."""
    inside = [abs(value - level) for when, value, level in zip(time, output, reference) if start <= when <= end]
    edges = [abs(value_at(time, output, when) - value_at(time, reference, when)) for when in (start, end)]
    return max(inside + edges)


def mean_between(time, values, start, end):
    """Time average of a waveform from start to end, by the trapezoid rule."""
    points = [(start, value_at(time, values, start))]
    points += [(when, value) for when, value in zip(time, values) if start < when < end]
    points.append((end, value_at(time, values, end)))
    area = sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(points, points[1:]))
    return area / (end - start)


def standby(time, columns, vdd):
    """Mean vdda current and highest ibias level while en is first low, in amperes and volts.

    The window is half a clk period centred on a clk fall, after the start-up and before en
    rises. It holds one clock edge and equal times at both clock levels, so it carries the
    edges and levels of a running clock at their mean rate.
    """
    clock, enable, pin, supply = columns[0], columns[1], columns[8], columns[9]
    period = clock_period(time, clock, vdd)
    rises = crossings(time, enable, vdd / 2, rising=True)
    if enable[0] > vdd / 2 or not rises:
        raise MeasureError("en is not low from the start until it rises")
    earliest, latest = time[0] + START_UP + period / 4, rises[0] - CLEAR - period / 4
    falls = [fall for fall in crossings(time, clock, vdd / 2, rising=False) if earliest <= fall <= latest]
    if not falls:
        raise MeasureError("no clk fall leaves half a period of en low after the start-up")
    start, end = falls[0] - period / 4, falls[0] + period / 4
    current = -mean_between(time, supply, start, end)
    level = max([value for when, value in zip(time, pin) if start <= when <= end]
                + [value_at(time, pin, start), value_at(time, pin, end)])
    return current, level


def wake_figures(time, columns, vdd):
    """Figures of each wake: en rising to the first p1, and the op-amp outputs in that p1.

    A wake is read from en rising to the end of the first p1 after the integrators leave
    reset. The outputs are read at that end, where integrator 2 samples y1 and the loop starts
    from them, and their largest distance from vcm in between is the release kick.
    """
    clock, enable, stream, common, phase, reset, first, second, _, _ = columns
    half = vdd / 2
    period = clock_period(time, clock, vdd)
    if enable[0] > half:
        raise MeasureError("en is high at the start, so the first wake is not seen")
    rises = crossings(time, enable, half, rising=True)
    falls = crossings(time, enable, half, rising=False)
    if len(rises) != WAKES or len(falls) != WAKES - 1:
        raise MeasureError(f"en rises {len(rises)} times and falls {len(falls)} times, where the bench "
                           f"has {WAKES} wakes with one en low pulse between them")
    if not rises[0] < falls[0] < rises[1]:
        raise MeasureError("the en low pulse does not lie between the two wakes")

    p1_rises = crossings(time, phase, half, rising=True)
    p1_falls = crossings(time, phase, half, rising=False)
    releases = crossings(time, reset, half, rising=False)
    wakes = []
    for number, start in enumerate(rises, start=1):
        release = first_after(releases, start)
        p1_start = first_after(p1_rises, start)
        if release is None or p1_start is None:
            raise MeasureError(f"wake {number}: rst is never released or p1 never rises after en rises")
        if number < WAKES and p1_start > falls[number - 1]:
            raise MeasureError(f"wake {number}: en falls again before the first p1")
        p1_end = first_after(p1_falls, p1_start)
        if p1_end is None:
            raise MeasureError(f"wake {number}: the first p1 never ends")
        if release > p1_end:
            raise MeasureError(f"wake {number}: rst is released only after the first p1")
        wakes.append({
            "p1_periods": (p1_start - start) / period,
            "y1_mv": abs(value_at(time, first, p1_end) - value_at(time, common, p1_end)) * 1e3,
            "y2_mv": abs(value_at(time, second, p1_end) - value_at(time, common, p1_end)) * 1e3,
            "y1_kick_mv": worst_distance(time, first, common, release, p1_end) * 1e3,
            "y2_kick_mv": worst_distance(time, second, common, release, p1_end) * 1e3,
        })

    lows = [(time[0], rises[0])] + [(fall + CLEAR, rise) for fall, rise in zip(falls, rises[1:])]
    stream_low = max(max(value for when, value in zip(time, stream) if low <= when <= high)
                     for low, high in lows)
    return wakes, stream_low


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up figures from the en_off_on waveforms")
    parser.add_argument("table", help="wrdata file with " + ", ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, columns = read_columns(options.table, COLUMNS)
        wakes, stream_low = wake_figures(time, columns, options.vdd)
        current, pin = standby(time, columns, options.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for number, wake in enumerate(wakes, start=1):
        for name, value in wake.items():
            print(f"wake{number}_{name} = {value:.4f}")
    for name, key in WORST.items():
        print(f"{name} = {max(wake[key] for wake in wakes):.4f}")
    print(f"bs_en_low_v = {stream_low:.4f}")
    print(f"standby_ua = {current * 1e6:.4f}")
    print(f"ibias_en_low_mv = {pin * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
