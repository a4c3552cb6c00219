import os
import sys

from meas.table import MeasureError
from model import blocks, decks

# sampling capacitors by integrator and driven net, and each ratio as a capacitor over its ci
SAMPLING = {"integ1": {"drive": "cs1"}, "integ2": {"sample": "cs2", "dac": "cd2"}}
RATIOS = {"a1": ("cs1", "ci1"), "a2": ("cs2", "ci2"), "b2": ("cd2", "ci2")}


def capacitances(netlist, unit_farads):
    """Sampling and integrating capacitances of both integrators in the netlist, in farads.

    Each is its MIM units at the given unit capacitance plus the wiring capacitance between the
    same nets, as the model reads them.
    """
    found = {}
    for cell, unit in unit_farads.items():
        units, _, parasitic = blocks.read_cell_capacitors(netlist, cell)
        sampling, integrating, _, _ = blocks.charge_capacitances(units, parasitic, unit, tuple(SAMPLING[cell]))
        found[f"ci{cell[-1]}"] = integrating
        for net, name in SAMPLING[cell].items():
            found[name] = sampling[net]
    return found


def ratios(found):
    return {name: found[top] / found[bottom] for name, (top, bottom) in RATIOS.items()}


def main():
    root = os.getcwd()
    try:
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        sides = {cell: blocks.charge_unit(blocks.read_cell_capacitors(netlist, cell)[1], cell) for cell in SAMPLING}
        text = decks.prepared(os.path.join(root, "benches", "mim_units.sp"), header, netlist, root,
                              {"unit1_w": sides["integ1"], "unit2_w": sides["integ2"]})
        units = decks.run(text, os.path.join(folder, "mim_units"), "mim_units", ["unit1_ff", "unit2_ff"])
        if min(units.values()) <= 0:
            raise MeasureError(f"a MIM unit of {min(units.values()):g} fF")
        found = capacitances(netlist, {"integ1": units["unit1_ff"] * 1e-15, "integ2": units["unit2_ff"] * 1e-15})
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in units.items():
        print(f"{name} = {value:.4f}")
    for name, value in found.items():
        print(f"{name}_ff = {value * 1e15:.3f}")
    for name, value in ratios(found).items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
