import argparse
import csv
import pathlib
import sys

VREFN = 0.4
SPAN = 1.0
CORNER = "tt"


class PlotError(Exception):
    pass


def read_log(path):
    """Figures printed by meas.bitstream into a run's post.log."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise PlotError(f"{path}: {line!r} is not a figure") from None
    if not {"mean", "err", "vin_v"} <= set(figures):
        raise PlotError(f"{path}: mean, err or vin_v is missing")
    return figures


def read_means(spec, mean_rows=("dc_115",), error_rows=("function_tt",)):
    """Weighted mean at each dc input of the tt runs of mod, from a spec folder of a signoff run.

    values.csv carries the mean only for rows on mod.mean. Elsewhere the mean is read from the
    run's post.log, whose err must equal the one in values.csv.
    """
    path = spec / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    means, errors = {}, {}
    for number, line in enumerate(lines, start=2):
        if None in line or None in line.values():
            raise PlotError(f"{path}:{number}: wrong number of fields")
        words = line["where"].split()
        if words[0] != CORNER or len(words) != 2 or not words[1].startswith("v_in="):
            continue
        level = words[1][len("v_in="):]
        try:
            value = float(line["value"])
        except ValueError:
            raise PlotError(f"{path}:{number}: {line['value']!r} is not a number") from None
        if line["row"] in mean_rows:
            means[level] = value
        elif line["row"] in error_rows:
            errors[level] = value
    points = []
    for level in sorted(set(means) | set(errors), key=float):
        vin = float(level)
        if level in means:
            mean = means[level]
        else:
            figures = read_log(spec / "mod" / f"{CORNER}_v_in_{level}" / "post.log")
            mean = figures["mean"]
            if abs(figures["vin_v"] - vin) > 1e-6 or abs(figures["err"] - errors[level]) > 1e-6:
                raise PlotError(f"the post.log at {level} V gives err {figures['err']}, values.csv {errors[level]}")
        if level in errors and abs(abs(mean - (vin - VREFN) / SPAN) - errors[level]) > 1e-5:
            raise PlotError(f"at {level} V the mean {mean} does not give the err {errors[level]} of values.csv")
        points.append((vin, mean))
    if len(points) < 2:
        raise PlotError(f"{path}: fewer than two dc inputs of mod at {CORNER}")
    return points


def plot(points, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inputs = [vin for vin, _ in points]
    means = [mean for _, mean in points]
    errors = [1e3 * (mean - (vin - VREFN) / SPAN) for vin, mean in points]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot([VREFN, VREFN + SPAN], [0, 1], color="grey", linewidth=0.8, label="(vin - 0.4 V)/1.0 V")
    upper.plot(inputs, means, "o", color="tab:blue", label="weighted mean")
    upper.set_ylabel("weighted mean of bs")
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.3)
    lower.plot(inputs, errors, "o-", color="tab:blue")
    for limit in (-20, 20):
        lower.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    lower.axhline(0, color="grey", linewidth=0.8)
    lower.set_ylim(-25, 25)
    lower.set_ylabel("error (x 0.001)")
    lower.set_xlabel("dc input vin (V)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot of the modulator's weighted mean against dc input at tt")
    parser.add_argument("spec", help="spec folder of a signoff run (build/signoff/abbdsm/spec)")
    parser.add_argument("--output", default="doc/weighted_mean.png")
    options = parser.parse_args(argv)
    try:
        points = read_means(pathlib.Path(options.spec))
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    plot(points, options.output)
    for vin, mean in points:
        print(f"vin {vin:g} V: mean {mean:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
