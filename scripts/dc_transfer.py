import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

SOURCES = ("benches/dc_transfer.sv", "rtl/sinc3.sv", "model/abbdsm.sv")
FULL_SCALE = 65536
VREFN = 0.4
SPAN = 1.0


class TransferError(Exception):
    pass


def compile_bench(root, folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "dc_transfer.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(root, path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TransferError(f"iverilog: {(result.stdout + result.stderr).strip()}")
    return image


def parse_code(log):
    found = re.search(r"^code = ([-+0-9.eE]+)$", log, re.MULTILINE)
    if not found or re.search(r"fatal|error", log, re.IGNORECASE):
        raise TransferError(f"no code in the bench's output: {log.strip()[:200]}")
    return float(found.group(1))


def run_point(image, vin, params):
    arguments = ["vvp", "-n", image, f"+vin={vin:.6f}"]
    if params:
        arguments.append(f"+abbdsm_params={os.path.abspath(params)}")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise TransferError(f"vvp at {vin:.4f} V: {(result.stdout + result.stderr).strip()[:200]}")
    return parse_code(result.stdout)


def line_fit(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return slope, mean_y - slope * mean_x


def analyse(codes, low, high):
    """Error from the ideal line and integral nonlinearity from the best line over low to high, in LSB."""
    inside = [(vin, code) for vin, code in codes if low <= vin <= high]
    if len(inside) < 3:
        raise TransferError(f"{len(inside)} points between {low} and {high} V, at least 3 are needed")
    slope, offset = line_fit(inside)
    rows = []
    for vin, code in codes:
        ideal = FULL_SCALE * (vin - VREFN) / SPAN
        rows.append((vin, code, code - ideal, code - (slope * vin + offset)))
    inl = max(abs(row[3]) for row in rows if low <= row[0] <= high)
    gain = slope * SPAN / FULL_SCALE
    return rows, inl, gain


def plot(rows, low, high, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot([row[0] for row in rows], [row[1] for row in rows], ".-")
    upper.set_ylabel("dout")
    upper.grid(True)
    inside = [row for row in rows if low <= row[0] <= high]
    lower.plot([row[0] for row in inside], [row[3] for row in inside], ".-")
    lower.set_xlim(upper.get_xlim())
    lower.set_ylabel(f"INL from {low} to {high} V (LSB)")
    lower.set_xlabel("vin (V)")
    lower.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="dc transfer and inl of the model and the decimator")
    parser.add_argument("--params", help="the model's parameter file from a model bench run; none is the ideal loop")
    parser.add_argument("--points", type=int, default=41)
    parser.add_argument("--low", type=float, default=0.45, help="lowest input of the line fit")
    parser.add_argument("--high", type=float, default=1.35, help="highest input of the line fit")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default="build/dc_transfer")
    parser.add_argument("--plot", help="png to write, needs matplotlib")
    options = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    inputs = [VREFN + SPAN * index / (options.points - 1) for index in range(options.points)]
    try:
        if options.params and not os.path.isfile(options.params):
            raise TransferError(f"{options.params} does not exist")
        image = compile_bench(root, options.folder)
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            codes = list(zip(inputs, pool.map(lambda vin: run_point(image, vin, options.params), inputs)))
        rows, inl, gain = analyse(codes, options.low, options.high)
    except (TransferError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(options.folder, "dc_transfer.csv"), "w") as handle:
        handle.write("vin_v,code,error_lsb,inl_lsb\n")
        for row in rows:
            handle.write("{:.6f},{:.4f},{:.4f},{:.4f}\n".format(*row))
    for vin, code, error, deviation in rows:
        print(f"{vin:.4f} V  code {code:10.2f}  error {error:8.2f}  inl {deviation:8.2f}")
    print(f"gain = {gain:.6f}")
    print(f"inl_lsb = {inl:.2f}")
    if options.plot:
        plot(rows, options.low, options.high, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
