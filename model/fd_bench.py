import os
import sys

from meas import sndr
from meas.table import MeasureError
from model import budget, fd_blocks, fd_stream, stream
from model.bench import POINTS, SKIP, TONE_BIN, children_cpu

# fixed noise seeds; fd_sndr_db is the worst of them
SEEDS = (1, 2, 3)
UNCHOPPED_SEED = 1

# differential full scale, 2 V peak to peak
FULL_SCALE = 2.0
NOISE = ("sigma_ktc", "sigma_band", "sigma_fold", "sigma_flicker")


def sine():
    return {"amplitude": FULL_SCALE / 2 * 10 ** (budget.LEVEL_DBFS / 20), "bin": TONE_BIN, "points": POINTS,
            "vid_dc": 0.0}


def measured(bits):
    return sndr.sndr_db([2 * bit - 1 for bit in bits[SKIP:]], budget.RATE, budget.BAND, TONE_BIN)


def printed(params):
    """Every parameter but the curves' grid points."""
    return {name: value for name, value in params.items()
            if not (name.startswith(("curve1_", "curve2_")) and name.split("_")[1].isdigit())}


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = fd_blocks.Corner(root, os.path.join(folder, "blocks"), os.environ)
        params, figures = corner.parameters()
        cpu_decks = children_cpu()
        image = fd_stream.compiled(root, folder)
        count = SKIP + POINTS

        ideal = measured(stream.bits(image, folder, "ideal", count, None, chop=1, **sine()))
        quiet = {name: value for name, value in params.items() if name not in NOISE}
        noiseless = measured(stream.bits(image, folder, "noiseless", count, quiet, chop=1, **sine()))
        seeds = {}
        for seed in SEEDS:
            seeds[seed] = measured(stream.bits(image, folder, f"model_seed{seed}", count,
                                               dict(params, seed=seed), chop=1, **sine()))
        unchopped = measured(stream.bits(image, folder, f"unchopped_seed{UNCHOPPED_SEED}", count,
                                         dict(params, seed=UNCHOPPED_SEED), chop=0, **sine()))
        cpu_all = children_cpu()
    except (KeyError, ValueError) as error:
        print(f"error: unreadable or missing setting {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in printed(params).items():
        print(f"param_{name} = {value:.6g}")
    for note in corner.notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_ideal_db = {ideal:.2f}")
    print(f"sndr_noiseless_db = {noiseless:.2f}")
    for seed, value in seeds.items():
        print(f"sndr_seed{seed}_db = {value:.2f}")
    print(f"fd_sndr_unchopped_db = {unchopped:.2f}")
    print(f"cpu_decks_s = {cpu_decks:.1f}")
    print(f"cpu_children_s = {cpu_all:.1f}")
    print(f"fd_sndr_db = {min(seeds.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
