import os
import subprocess

from meas.sndr import read_stream
from meas.table import MeasureError

SOURCES = ("model/abbdsm.sv", "model/tb_stream.sv")


def compiled(root, folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tb_stream.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(root, path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog: {(result.stdout + result.stderr).strip()}")
    return image


def write_parameters(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value!r}\n")


def bits(image, folder, name, count, params=None, noise=False, **stimulus):
    """Runs the model and returns its bits after the reset is released; params None is the ideal loop.

    With noise, the model also writes the noise that it adds to each sample after the release
    to NAME.noise in folder (read_noise reads it).
    """
    arguments = ["vvp", "-n", image, f"+bits={count}", f"+out={name}.bits"]
    if params is not None:
        write_parameters(os.path.join(folder, f"{name}.params"), params)
        arguments.append(f"+abbdsm_params={name}.params")
    if noise:
        arguments.append(f"+abbdsm_noise={name}.noise")
    arguments += [f"+{key}={value!r}" for key, value in stimulus.items()]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise MeasureError(f"vvp {name}: {log.strip()}")
    stream = read_stream(os.path.join(folder, f"{name}.bits"))
    if len(stream) != count:
        raise MeasureError(f"vvp {name}: {len(stream)} bits where {count} were asked for")
    return stream


def read_noise(path, count):
    """The first count noise samples, volts, of a file that the model wrote with +abbdsm_noise."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if len(values) < count:
        raise MeasureError(f"{path}: {len(values)} noise samples where {count} were asked for")
    return values[:count]
