import os
import sys

from meas import bitstream
from meas.table import MeasureError
from model import blocks, decks, stream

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

        # the model with this corner's block parameters and no noise, through the same wake
        params, _ = corner.parameters()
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
    print(f"err = {abs(transistor - modelled):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
