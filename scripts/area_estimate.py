"""Area estimates of the blocks that are not drawn, from their devices.

python3 scripts/area_estimate.py
"""
import argparse
import pathlib
import sys

KIT = "sky130_fd_pr__"


def read(path):
    subcircuits = {}
    current = None
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = subcircuits[words[1]] = {"ports": ports, "defaults": defaults, "body": []}
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["body"].append(words)
    return subcircuits


def value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, params))
    if text in params:
        return params[text]
    return float(text.rstrip("f")) * (1e-15 if text.endswith("f") else 1)


def expand(subcircuits, name, nets, params, path, out):
    cell = subcircuits[name]
    local = dict(params)

    def net(node):
        if node in nets:
            return nets[node]
        return f"{path}{node}" if path else node

    for words in cell["body"]:
        device = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        settings = {key: val for key, val in (word.split("=", 1) for word in words[1:] if "=" in word)}
        if device[0].lower() == "c":
            out.append(f"c{path.replace('.', '_')}{device} {net(positional[0])} {net(positional[1])} {value(positional[2], local):.6g}")
        elif positional[-1].startswith(KIT):
            fields = " ".join(f"{key}={value(val, local):.6g}" for key, val in settings.items())
            nodes = " ".join(net(node) for node in positional[:-1])
            out.append(f"x{path.replace('.', '_')}{device} {nodes} {positional[-1]} {fields}")
        else:
            child = subcircuits[positional[-1]]
            mapping = dict(zip(child["ports"], (net(node) for node in positional[:-1])))
            inner = {key: value(val, local) for key, val in child["defaults"].items()}
            inner.update({key: value(val, local) for key, val in settings.items()})
            expand(subcircuits, positional[-1], mapping, inner, f"{path}{device}.", out)


# source and drain each reach 0.29 um past the gate, as the netlists' ad and as say
DIFFUSION = 0.58

# drawn op-amp of layout/ota.tcl
OTA_DRAWN_UM2 = 79.7 * 96.6

# the kit's Magic generator draws six 45 um segments of res_high_po_0p35 in 6.2 x 50.8 um,
# guard ring included
RESISTOR_UM2_PER_UM = 6.16 * 50.82 / (6 * 45)

# sky130_fd_sc_hd__inv_1 is 1.38 x 2.72 um around 1.20 um2 of devices; custom logic is taken at
# half that density, because it has its own wells, taps and wiring
LOGIC_FACTOR = 1.38 * 2.72 / ((0.65 + 1.0) * (0.15 + DIFFUSION)) / 0.5

BLOCKS = {"cmp": "logic", "phases": "logic", "bias": "analog"}


class AreaError(Exception):
    pass


def device_area(path, top):
    """Summed area of the kit devices of one subcircuit, flattened, in um2, their count, and the
    drawn area of its poly resistors in um2."""
    try:
        subcircuits = read(path)
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}") from None
    if top not in subcircuits:
        raise AreaError(f"{path} has no .subckt {top}")
    lines = []
    try:
        expand(subcircuits, top, {port: port for port in subcircuits[top]["ports"]}, {}, "", lines)
    except (KeyError, ValueError, IndexError) as error:
        raise AreaError(f"{path}: cannot flatten {top} ({error})") from None
    total, count, resistors = 0.0, 0, 0.0
    for line in lines:
        words = line.split()
        if words[0].startswith("c"):
            continue
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        if not any(kind in model for kind in ("fet", "cap_mim", "res_high_po")):
            raise AreaError(f"{path}: {words[0]} is a {model}, which has no area rule here")
        try:
            width, length = float(settings["w"]), float(settings["l"])
        except KeyError:
            raise AreaError(f"{path}: {words[0]} has no w or l") from None
        if "res_high_po" in model:
            resistors += length * RESISTOR_UM2_PER_UM
        elif "res_" in model:
            raise AreaError(f"{path}: {words[0]} is a {model}, which has no area rule here")
        else:
            total += width * (length + DIFFUSION) if "fet" in model else width * length
        count += 1
    return total, count, resistors


def analog_factor(cells):
    devices, _, resistors = device_area(cells / "ota.spice", "ota")
    return (OTA_DRAWN_UM2 - resistors) / devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="area estimates of the blocks that are not drawn")
    parser.add_argument("--cells", default="cells", help="folder of the block netlists")
    options = parser.parse_args(argv)
    cells = pathlib.Path(options.cells)
    try:
        factors = {"analog": analog_factor(cells), "logic": LOGIC_FACTOR}
        print(f"layout factor, analog (drawn op-amp over its devices) = {factors['analog']:.2f}")
        print(f"layout factor, logic (kit inverter at half density) = {factors['logic']:.2f}")
        total = 0.0
        for block, kind in BLOCKS.items():
            devices, count, resistors = device_area(cells / f"{block}.spice", block)
            estimate = devices * factors[kind] + resistors
            total += estimate
            print(f"{block}: {count} devices, {devices:.0f} um2 of devices and {resistors:.0f} um2 "
                  f"of resistors, estimate {estimate:.0f} um2")
        print(f"estimated blocks = {total:.0f} um2")
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
