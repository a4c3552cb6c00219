import argparse
import sys

from meas.table import MeasureError, read_columns
from meas.wake import WORST, standby, wake_figures

COLUMNS = ["v(clk)", "v(en)", "v(bs)", "v(vcm)", "v(xdut.p1)", "v(xdut.rst)", "v(xdut.y1p)", "v(xdut.y1n)",
           "v(xdut.y2p)", "v(xdut.y2n)", "v(ibias)", "i(vdda)"]


def views(columns):
    """The single-ended wake reader's columns for side p, side n and the common mode."""
    clock, enable, stream, common, phase, reset, y1p, y1n, y2p, y2n, pin, supply = columns
    y1c = [(p + n) / 2 for p, n in zip(y1p, y1n)]
    y2c = [(p + n) / 2 for p, n in zip(y2p, y2n)]
    head = [clock, enable, stream, common, phase, reset]
    return {"p": head + [y1p, y2p, pin, supply], "n": head + [y1n, y2n, pin, supply],
            "cm": head + [y1c, y2c, pin, supply]}


def fd_wake_figures(time, columns, vdd):
    """Each view's worst figures over both wakes, the first-p1 timing, bs while en is low and standby."""
    figures = {}
    for view, chosen in views(columns).items():
        wakes, stream_low = wake_figures(time, chosen, vdd)
        for name, key in WORST.items():
            figures[f"{name[:-len('_mv')]}_{view}_mv"] = max(wake[key] for wake in wakes)
    for number, wake in enumerate(wakes, start=1):
        figures[f"wake{number}_p1_periods"] = wake["p1_periods"]
    figures["bs_en_low_v"] = stream_low
    current, pin = standby(time, views(columns)["p"], vdd)
    figures["standby_ua"] = current * 1e6
    figures["ibias_en_low_mv"] = pin * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up figures of the fully differential modulator")
    parser.add_argument("table", help="wrdata file with " + ", ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, columns = read_columns(options.table, COLUMNS)
        figures = fd_wake_figures(time, columns, options.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
