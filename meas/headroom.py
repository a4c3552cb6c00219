import os
import sys

from meas.table import MeasureError
from model import decks

CELL = "integ1"
OPAMP = "xota"
SCHEMATIC = ("cells/integ1.spice", "cells/ota.spice")

# op-amp 1's current sources by schematic name: the tail, the mirror load's output side, the
# class-AB top source and bottom sink, and the sources and sink that bias the replica stacks.
# Diodes, the input pair, the floating pair and the output devices are not current sources.
SOURCES = {
    "xmtail": ("xmtail1", "xmtail2", "xmtail3", "xmtail4"),
    "xm4": ("xm4a", "xm4b"),
    "xmtop": ("xmtop",),
    "xmbot": ("xmbot",),
    "xmrefn": ("xmrefn",),
    "xmrefnb": ("xmrefnb",),
    "xmrefp": ("xmrefp",),
}

# the class-AB PMOS stack's sink, whose vds is the stack_headroom row
SINK = "xmrefp"


class Device:
    def __init__(self, path, model, nets, width, length):
        self.path = path
        self.model = model
        self.drain, self.gate, self.source, self.bulk = nets
        self.width = width
        self.length = length

    def signature(self):
        """What a device is known by after extraction, where its name is lost: its model, length,
        gate, bulk and the pair of nets on its channel, in either order."""
        return self.model, round(self.length, 6), self.gate, self.bulk, frozenset((self.drain, self.source))

    def vector(self, quantity):
        """The ngspice name of one operating-point quantity of the device, placed as xdut."""
        return f"@m.xdut.{'.'.join(self.path)}.m{self.model}[{quantity}]"


def is_mos(model):
    return model.startswith("sky130_fd_pr__") and ("nfet_" in model or "pfet_" in model)


def read_subcircuits(texts):
    """Ports and element lines of every subcircuit in the netlists, lower case, continuations joined."""
    subcircuits, current = {}, None
    for text in texts:
        lines = []
        for line in text.splitlines():
            line = line.split("$", 1)[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise MeasureError(f"a .subckt line without a name: {line}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                subcircuits[current][1].append(words)
    return subcircuits


def flatten(subcircuits, top):
    """Every MOS device under top, its nets named as in top: a net inside an instance x is x_net,
    as Magic's extraction names the op-amp's nets inside the flat integrator."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")

    def walk(name, path, binding):
        ports, elements = subcircuits[name]
        found = []
        for words in elements:
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise MeasureError(f"{name}: an element without nodes: {' '.join(words)}")
            model, nets = nodes[-1], nodes[:-1]
            nets = [binding.get(net, "_".join(path + [net])) for net in nets]
            here = path + [words[0]]
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nets):
                    raise MeasureError(f"{name}: {words[0]} has {len(nets)} nodes where {model} has "
                                       f"{len(inner_ports)} ports")
                found += walk(model, here, dict(zip(inner_ports, nets)))
            elif is_mos(model):
                if len(nets) != 4:
                    raise MeasureError(f"{name}: {words[0]} has {len(nets)} nodes, not 4")
                fields = dict(word.split("=", 1) for word in words if "=" in word)
                try:
                    width, length = float(fields["w"]), float(fields["l"])
                except (KeyError, ValueError):
                    raise MeasureError(f"{name}: {words[0]} without a readable w and l") from None
                found.append(Device(here, model, nets, width, length))
        return found

    return walk(top, [], {port: port for port in subcircuits[top][0]})


def source_groups(reference, simulated, sources=SOURCES):
    """The simulated devices of each current source, found by the nets that they connect.

    Each source is read from the schematic, must be the only schematic device of its kind there,
    and must be matched by simulated devices of the same total width.
    """
    groups = {}
    for group, names in sources.items():
        chosen = [device for device in reference if device.path[:1] == [OPAMP] and device.path[-1] in names]
        if len(chosen) != len(names):
            raise MeasureError(f"{group}: {len(chosen)} of {len(names)} devices in the schematic")
        signatures = {device.signature() for device in chosen}
        if len(signatures) != 1:
            raise MeasureError(f"{group}: the schematic devices differ in their nets or size")
        signature = signatures.pop()
        others = [device for device in reference if device.signature() == signature and device not in chosen]
        if others:
            raise MeasureError(f"{group}: {'.'.join(others[0].path)} has the same nets, so the source "
                               f"cannot be told apart")
        width = sum(device.width for device in chosen)
        found = [device for device in simulated if device.signature() == signature]
        total = sum(device.width for device in found)
        if abs(total - width) > 1e-6:
            raise MeasureError(f"{group}: {len(found)} devices of {total:g} um in the netlist against "
                               f"{width:g} um in the schematic")
        groups[group] = found
    return groups


def headroom(vds, vdsat):
    """Vds less Vdsat, in volts; a device that runs with drain and source swapped reads a negative vds."""
    if vdsat <= 0:
        raise MeasureError(f"vdsat of {vdsat:g} V")
    return abs(vds) - vdsat


def control_lines(groups):
    """Lines that print vds and vdsat of every device, in the order of the groups."""
    lines = []
    devices = [device for found in groups.values() for device in found]
    for index, device in enumerate(devices):
        lines.append(f"let vds_{index} = {device.vector('vds')}")
        lines.append(f"let vdsat_{index} = {device.vector('vdsat')}")
        lines.append(f"print vds_{index} vdsat_{index}")
    return lines, devices


def with_control(text, lines):
    """The deck with lines added at the end of its one control block."""
    ends = [index for index, line in enumerate(text.splitlines()) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise MeasureError(f"the deck has {len(ends)} .endc lines, not one")
    deck = text.splitlines()
    return "\n".join(deck[:ends[0]] + lines + deck[ends[0]:]) + "\n"


def group_figures(groups, devices, values, sink=SINK):
    """Worst headroom of each source in mV, the worst of all, and the sink's vds in mV.

    A source's headroom is the least |Vds| - Vdsat over its devices, both as the device model
    gives them at the operating point, so no net of the extraction needs a name here.
    """
    by_device = {}
    for index, device in enumerate(devices):
        try:
            by_device[id(device)] = (values[f"vds_{index}"], values[f"vdsat_{index}"])
        except KeyError as error:
            raise MeasureError(f"no figure {error.args[0]} in the log") from None
    figures = {}
    for group, found in groups.items():
        figures[f"headroom_{group}_mv"] = 1e3 * min(headroom(*by_device[id(device)]) for device in found)
    figures["source_headroom_mv"] = min(figures.values())
    figures["sink_vds_mv"] = 1e3 * min(abs(by_device[id(device)][0]) for device in groups[sink])
    return figures


def main():
    root = os.getcwd()
    try:
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        texts = []
        for path in (*[os.path.join(root, name) for name in SCHEMATIC], netlist):
            try:
                with open(path) as handle:
                    texts.append(handle.read())
            except OSError as error:
                raise MeasureError(f"{path}: {error.strerror}") from None
        reference = flatten(read_subcircuits(texts[:-1]), CELL)
        groups = source_groups(reference, flatten(read_subcircuits(texts[-1:]), CELL))
        lines, devices = control_lines(groups)
        text = with_control(decks.prepared(os.path.join(root, "benches", "ota_headroom.sp"), header, netlist, root),
                            lines)
        needed = ["out_v", "iq_ua"] + [f"{name}_{index}" for index in range(len(devices)) for name in ("vds", "vdsat")]
        values = decks.run(text, os.path.join(folder, "ota_headroom"), "ota_headroom", needed)
        figures = group_figures(groups, devices, values)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"out_v = {values['out_v']:.5f}")
    print(f"iq_ua = {values['iq_ua']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
