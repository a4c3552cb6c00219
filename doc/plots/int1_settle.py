import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from meas.settle import HOLD, SHARE, settling_time  # noqa: E402
from meas.table import MeasureError, crossings, read_columns, value_at  # noqa: E402

SHOWN = 600e-9


def read_steps(path, vdd):
    """Each step of an int1_settle wrdata file, timed from its own p2 rise."""
    time, (phase_rise, out_rise, phase_fall, out_fall) = read_columns(
        path, ["v(p2_rise)", "v(out_rise)", "v(p2_fall)", "v(out_fall)"])
    steps = []
    for name, phase, output, rising in (("rising", phase_rise, out_rise, True), ("falling", phase_fall, out_fall, False)):
        settled, step = settling_time(time, phase, output, vdd, rising)
        start = crossings(time, phase, vdd / 2, rising=True)[0]
        final = value_at(time, output, start + HOLD)
        shown = [(t - start, v) for t, v in zip(time, output) if -50e-9 <= t - start <= SHOWN]
        steps.append({"name": name, "settled": settled, "step": step, "final": final,
                      "time": [t for t, _ in shown], "output": [v for _, v in shown]})
    return steps


def plot(path, vdd, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    steps = read_steps(path, vdd)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for step, color in zip(steps, ("tab:blue", "tab:red")):
        nanoseconds = [t * 1e9 for t in step["time"]]
        upper.plot(nanoseconds, step["output"], color=color, label=f"{step['name']} step")
        error = [100 * abs(v - step["final"]) / abs(step["step"]) for v in step["output"]]
        lower.semilogy(nanoseconds, error, color=color,
                       label=f"{step['name']}, settled at {step['settled'] * 1e9:.0f} ns")
        lower.axvline(step["settled"] * 1e9, color=color, linestyle="--", linewidth=0.8)
    lower.axhline(100 * SHARE, color="grey", linewidth=0.8)
    upper.set_ylabel("y1 (V)")
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.3)
    lower.set_ylabel("error (% of step)")
    lower.set_xlabel("time from p2 rising (ns)")
    lower.set_ylim(1e-3, 200)
    lower.legend(fontsize=8)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot of integrator 1's settling steps")
    parser.add_argument("table", help="int1_settle.txt of an int1_settle run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--output", default="doc/int1_settle.png")
    options = parser.parse_args(argv)
    try:
        steps = plot(options.table, options.vdd, options.output)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for step in steps:
        print(f"{step['name']} step {step['step']:.4f} V, settled at {step['settled'] * 1e9:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
