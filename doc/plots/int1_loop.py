import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from meas.table import MeasureError, crossings, read_columns, value_at  # noqa: E402


def read_loop(path):
    """Frequency, loop gain in dB and loop phase in degrees of an int1_loop wrdata file."""
    frequency, (gain_db, phase_deg) = read_columns(path, ["loop_db", "loop_deg"])
    unity = crossings(frequency, gain_db, 0.0, rising=False)
    if not unity:
        raise MeasureError(f"{path}: the loop gain never falls through 0 dB")
    return frequency, gain_db, phase_deg, unity[-1]


def plot(path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, gain_db, phase_deg, unity = read_loop(path)
    margin = 180 + value_at(frequency, phase_deg, unity)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.semilogx(frequency, gain_db, color="tab:blue")
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.axvline(unity, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.grid(True, which="both", linewidth=0.3)
    lower.semilogx(frequency, phase_deg, color="tab:red")
    lower.axhline(-180, color="grey", linewidth=0.8)
    lower.axvline(unity, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylabel("loop phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both", linewidth=0.3)
    lower.annotate(f"unity gain {unity / 1e6:.2f} MHz, margin {margin:.1f} deg",
                   xy=(unity, -180 + margin), xytext=(0.03, 0.12), textcoords="axes fraction", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return unity, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot of integrator 1's loop gain and phase")
    parser.add_argument("table", help="int1_loop_p2_900mv.txt of an int1_loop run")
    parser.add_argument("--output", default="doc/int1_loop.png")
    options = parser.parse_args(argv)
    try:
        unity, margin = plot(options.table, options.output)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(margin):
        print("error: the phase at unity gain is not finite", file=sys.stderr)
        return 1
    print(f"unity gain {unity:.4g} Hz, phase margin {margin:.2f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
