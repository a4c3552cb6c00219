import os
import sys

from meas import sndr
from meas.table import MeasureError
from model import blocks, budget, stream

SKIP = 1024
POINTS = 65536
TONE_BIN = 33
SEED = 1


def sine(center):
    return {"amplitude": budget.FULL_SCALE / 2 * 10 ** (budget.LEVEL_DBFS / 20), "bin": TONE_BIN,
            "points": POINTS, "center": center}


def measured(bits):
    return sndr.sndr_db([2 * bit - 1 for bit in bits[SKIP:]], budget.RATE, budget.BAND, TONE_BIN)


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = blocks.Corner(root, os.path.join(folder, "blocks"), os.environ)
        params, figures = corner.parameters()
        image = stream.compiled(root, folder)
        stimulus = sine(params["vcm"])

        ideal = measured(stream.bits(image, folder, "ideal", SKIP + POINTS, None, **stimulus))
        quiet = measured(stream.bits(image, folder, "noiseless", SKIP + POINTS, params, **stimulus))
        rows, sequences = budget.budget(figures["cs1_ff"] * 1e-15, corner.temp, figures["vn_band_uv"] * 1e-6,
                                        figures["fold_uv"] * 1e-6, ideal)
        params.update(sequences)
        params["seed"] = SEED
        value = measured(stream.bits(image, folder, "model", SKIP + POINTS, params, **stimulus))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("a1", "a2", "b2", "sum1", "plate1", "sum2", "plate2", "settle1", "trip", "hysteresis",
                 "sigma_ktc", "sigma_band", "sigma_fold"):
        print(f"param_{name} = {params[name]:.6g}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    for name, number in rows.items():
        print(f"budget_{name}_uv = {number * 1e6:.3f}")
    print(f"budget_sndr_db = {budget.sndr_db(rows['total']):.2f}")
    print(f"sndr_ideal_db = {ideal:.2f}")
    print(f"sndr_noiseless_db = {quiet:.2f}")
    print(f"sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
