import os
import sys

from meas import bitstream
from meas.table import MeasureError
from model import blocks, decks, stream
from model.bench import children_cpu

MOD_TIMEOUT = 3 * 3600


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        level = float(os.environ["SIGNOFF_V_IN"])
        corner = blocks.Corner(root, os.path.join(folder, "blocks"), os.environ)

        # the transistor modulator, as the mod bench runs and weighs it
        text = decks.prepared(os.path.join(root, "benches", "mod.sp"), corner.header, corner.netlist, root,
                              {"v_in": level})
        transistor_folder = os.path.join(folder, "mod")
        decks.run(text, transistor_folder, "mod", timeout=MOD_TIMEOUT)
        bits, _ = bitstream.read_bits(os.path.join(transistor_folder, "mod_bits.txt"), corner.vdd)
        transistor = bitstream.weighted_mean(bits)

        # the model with this corner's block parameters and no noise, through the same wake; only
        # the decks of the noiseless model run
        before = children_cpu()
        params, _ = corner.parameters(noise=False)
        cpu_decks = children_cpu() - before
        image = stream.compiled(root, folder)
        count = bitstream.FIRST_BIT - 1 + bitstream.BIT_COUNT
        modelled = bitstream.weighted_mean(stream.bits(image, folder, "model", count, params, vin_dc=level))
    except (KeyError, ValueError) as error:
        print(f"error: unreadable or missing setting {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"mean_transistor = {transistor:.6f}")
    print(f"mean_model = {modelled:.6f}")
    for note in corner.notes:
        print(f"note: {note}")
    print(f"param_settle2 = {params['settle2']:.6g}")
    print(f"param_t_decide_ns = {params['t_decide_ns']:.6g}")
    print(f"cpu_decks_s = {cpu_decks:.1f}")
    print(f"err = {abs(transistor - modelled):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
