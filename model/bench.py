import os
import resource
import sys

from meas import sndr
from meas.table import MeasureError
from model import blocks, budget, stream

SKIP = 1024
POINTS = 65536
TONE_BIN = 33
# fixed noise seeds; the sndr figure is the worst of them
SEEDS = (1, 2, 3)
PARAMETERS = ("a1", "a2", "b2", "sum1", "plate1", "sum2", "plate2", "settle1", "settle2", "trip", "hysteresis",
              "t_decide_ns", "sigma_ktc", "sigma_band", "sigma_fold")


def sine(center):
    return {"amplitude": budget.FULL_SCALE / 2 * 10 ** (budget.LEVEL_DBFS / 20), "bin": TONE_BIN,
            "points": POINTS, "center": center}


def measured(bits):
    return sndr.sndr_db([2 * bit - 1 for bit in bits[SKIP:]], budget.RATE, budget.BAND, TONE_BIN)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = blocks.Corner(root, os.path.join(folder, "blocks"), os.environ)
        params, figures = corner.parameters()
        cpu_decks = children_cpu()
        image = stream.compiled(root, folder)
        stimulus = sine(params["vcm"])

        ideal = measured(stream.bits(image, folder, "ideal", SKIP + POINTS, None, **stimulus))
        quiet = measured(stream.bits(image, folder, "noiseless", SKIP + POINTS, params, **stimulus))
        rows, sequences = budget.budget(figures["cs1_ff"] * 1e-15, corner.temp, figures["vn_band_uv"] * 1e-6,
                                        figures["fold_uv"] * 1e-6, ideal)
        params.update(sequences)

        # each seed's SNDR, and the in-band noise of the sequences that it used over the record:
        # the sample taken at the clk fall before each measured bit
        seeds = {}
        for seed in SEEDS:
            params["seed"] = seed
            name = f"model_seed{seed}"
            bits = stream.bits(image, folder, name, SKIP + POINTS, params, noise=True, **stimulus)
            noise = stream.read_noise(os.path.join(folder, f"{name}.noise"), SKIP - 1 + POINTS)[SKIP - 1:]
            seeds[seed] = measured(bits), budget.realised_in_band(noise, TONE_BIN)
        cpu_all = children_cpu()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in PARAMETERS:
        print(f"param_{name} = {params[name]:.6g}")
    for note in corner.notes:
        print(f"note: {note}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    for name, number in rows.items():
        print(f"budget_{name}_uv = {number * 1e6:.3f}")
    print(f"budget_sndr_db = {budget.sndr_db(rows['total']):.2f}")
    # the budget as the SNDR measurement counts it: the bins from 6 to the band edge, less the
    # tone's, hold this share of a white noise's in-band power
    share = budget.counted_share(POINTS, TONE_BIN)
    counted = budget.root_sum_square([rows["quantisation"], rows["noise"] * share ** 0.5])
    print(f"budget_counted_share = {share:.4f}")
    print(f"budget_counted_sndr_db = {budget.sndr_db(counted):.2f}")
    print(f"sndr_ideal_db = {ideal:.2f}")
    print(f"sndr_noiseless_db = {quiet:.2f}")
    for seed, (value, noise) in seeds.items():
        print(f"noise_seed{seed}_uv = {noise * 1e6:.3f}")
        print(f"sndr_seed{seed}_db = {value:.2f}")
    print(f"cpu_decks_s = {cpu_decks:.1f}")
    print(f"cpu_children_s = {cpu_all:.1f}")
    print(f"sndr_db = {min(value for value, _ in seeds.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
