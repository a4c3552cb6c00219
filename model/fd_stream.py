import os
import subprocess

from meas.table import MeasureError

SOURCES = ("model/abbdsm_fd.sv", "model/tb_stream_fd.sv")


def compiled(root, folder):
    """The fully differential model and its stream testbench, built in folder; model.stream.bits runs it."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tb_stream_fd.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(root, path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog: {(result.stdout + result.stderr).strip()}")
    return image
