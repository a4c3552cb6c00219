import argparse
import sys

from meas.table import MeasureError, crossings, read_columns, value_at

HOLD = 5e-6
SHARE = 1e-3
BEFORE = 5e-9


def settling_time(time, phase, output, vdd, rising):
    """Time from p2 rising to the output's last entry into 0.1 % of its step.

    The step starts from the output 5 ns before p2 rises, since the charge kick of p2 moves the
    output at once, and ends at its value 5 us into a held p2. A rising step must go up and a
    falling one down.
    """
    edges = crossings(time, phase, vdd / 2, rising=True)
    if not edges:
        raise MeasureError("p2 never rises")
    start = edges[0]
    initial = value_at(time, output, start - BEFORE)
    final = value_at(time, output, start + HOLD)
    step = final - initial
    if (step > 0) != rising or abs(step) < 0.05:
        raise MeasureError(f"the {'rising' if rising else 'falling'} step went from {initial:.4f} V to {final:.4f} V")
    band = SHARE * abs(step)
    last = start
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= start + HOLD:
            continue
        if abs(output[index] - final) > band:
            last = max(last, time[index])
        elif abs(output[index - 1] - final) > band:
            edge = final + band if output[index - 1] > final else final - band
            share = (output[index - 1] - edge) / (output[index - 1] - output[index])
            last = max(last, time[index - 1] + share * (time[index] - time[index - 1]))
    return last - start, step


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrator settling time from the int1_settle waveforms")
    parser.add_argument("table", help="wrdata file with v(p2_rise), v(out_rise), v(p2_fall), v(out_fall)")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, (phase_rise, out_rise, phase_fall, out_fall) = read_columns(
            options.table, ["v(p2_rise)", "v(out_rise)", "v(p2_fall)", "v(out_fall)"])
        rise, rise_step = settling_time(time, phase_rise, out_rise, options.vdd, rising=True)
        fall, fall_step = settling_time(time, phase_fall, out_fall, options.vdd, rising=False)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"step_rise_v = {rise_step:.5f}")
    print(f"step_fall_v = {fall_step:.5f}")
    print(f"t_settle_rise_ns = {rise * 1e9:.2f}")
    print(f"t_settle_fall_ns = {fall * 1e9:.2f}")
    print(f"t_settle_ns = {max(rise, fall) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
