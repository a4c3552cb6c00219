import os
import sys

from meas import bitstream
from meas.table import MeasureError
from model import decks, fd_blocks, fd_stream, stream
from model.bench import children_cpu

MOD_TIMEOUT = 3 * 3600
TOP = "abbdsm_fd.spice"
FIRST_BIT = 17
BIT_COUNT = 64


def with_top(text, netlist, root):
    """The prepared deck with the top cell, which is not a listed cell, included after the netlist."""
    line = f".include {netlist}\n"
    if line not in text:
        raise MeasureError("the prepared deck does not include the netlist")
    return text.replace(line, line + f".include {os.path.join(root, 'cells', TOP)}\n", 1)


def density(vid):
    return (1 + vid) / 2


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        level = float(os.environ["SIGNOFF_V_ID"])
        # agree = 0 marks the points where no row reads the model, which then does not run
        compare = os.environ.get("SIGNOFF_AGREE", "1") != "0"
        corner = fd_blocks.Corner(root, os.path.join(folder, "blocks"), os.environ)

        # the transistor modulator, chopped
        text = decks.prepared(os.path.join(root, "benches", "fd_mod.sp"), corner.header, corner.netlist, root,
                              {"v_id": level})
        transistor_folder = os.path.join(folder, "fd_mod")
        supply = decks.run(with_top(text, corner.netlist, root), transistor_folder, "fd_mod", ["ivdda_ua"],
                           timeout=MOD_TIMEOUT)["ivdda_ua"]
        bits, _ = bitstream.read_bits(os.path.join(transistor_folder, "fd_mod_bits.txt"), corner.vdd,
                                      level="v(vid_s)")
        transistor = bitstream.weighted_mean(bits, FIRST_BIT, BIT_COUNT)

        # the model with this corner's block parameters and no noise, through the same wake; only
        # the decks of the noiseless model run
        cpu_transistor = children_cpu()
        if compare:
            params, _ = corner.parameters(noise=False)
            cpu_decks = children_cpu() - cpu_transistor
            image = fd_stream.compiled(root, folder)
            modelled = bitstream.weighted_mean(
                stream.bits(image, folder, "model", FIRST_BIT - 1 + BIT_COUNT, params, vid_dc=level, chop=1),
                FIRST_BIT, BIT_COUNT)
    except (KeyError, ValueError) as error:
        print(f"error: unreadable or missing setting {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"mean_transistor = {transistor:.6f}")
    print(f"ivdda_ua = {supply:.2f}")
    print(f"cpu_transistor_s = {cpu_transistor:.1f}")
    print(f"err_function = {abs(transistor - density(level)):.6f}")
    if not compare:
        print("note: agree = 0, so the model was not run at this point")
        return 0
    print(f"mean_model = {modelled:.6f}")
    for note in corner.notes:
        print(f"note: {note}")
    for name in ("offset1", "settle1", "settle2", "t_decide_ns"):
        print(f"param_{name} = {params[name]:.6g}")
    print(f"cpu_decks_s = {cpu_decks:.1f}")
    print(f"err_agree = {abs(transistor - modelled):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
