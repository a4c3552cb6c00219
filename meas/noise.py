import argparse
import math
import re
import sys

from meas.table import MeasureError

TOTAL = "inoise_total"
PARTS = re.compile(r"(\.(1overf|id|igs|igd|igb|rs|rd|rg|rbps|rbpd|rbpb|rbdb|rbsb)|_1overf|_thermal)$")
MODEL = re.compile(r"^\.m\.(?P<name>.+)\.msky130_fd_pr__(?P<model>\S+)$")


def read_summary(path):
    """Name and value of each line of an ngspice 'print all' of the integrated noise plot."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        name, equals, text = line.partition(" = ")
        if not equals:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {value} is no noise voltage")
        values[name] = value
    if TOTAL not in values:
        raise MeasureError(f"{path}: no {TOTAL}")
    return values


def contributors(values):
    """Input-referred noise of each device, largest first, as (device, model, volts)."""
    found = []
    for name, value in values.items():
        if not name.startswith(TOTAL) or name == TOTAL or PARTS.search(name):
            continue
        device = name[len(TOTAL):]
        match = MODEL.match(device)
        if match:
            found.append((match["name"], match["model"], value))
        else:
            found.append((device.lstrip("._"), "", value))
    if not found:
        raise MeasureError("no device contributions next to the total")
    found.sort(key=lambda item: item[2], reverse=True)
    return found


def check_sum(total, found, tolerance=0.1):
    """The devices' shares add in power to the total, or the summary is not what it seems."""
    summed = math.sqrt(sum(value * value for _, _, value in found))
    if abs(summed - total) > tolerance * total:
        raise MeasureError(f"the devices add to {summed:.4g} V where the total is {total:.4g} V")
    return summed


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest contributors to an op-amp's band noise")
    parser.add_argument("summary", help="'print all' of the second noise plot")
    parser.add_argument("--count", type=int, default=3)
    options = parser.parse_args(argv)
    try:
        values = read_summary(options.summary)
        found = contributors(values)
        check_sum(values[TOTAL], found)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for rank, (device, model, value) in enumerate(found[:options.count], start=1):
        print(f"contributor {rank}: {device} {model} {value * 1e6:.3f} uV")
        print(f"noise_top{rank}_uv = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
