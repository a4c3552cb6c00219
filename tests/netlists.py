import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise NetlistError(f"{word} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt in the text: name to (ports, element lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current:
            found[current][1].append(words)
    if current:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def split_parameters(words):
    plain = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return plain, parameters


def elements(lines, ports_of):
    """Instances and capacitors of one subcircuit, by name."""
    instances, capacitors = {}, {}
    for words in lines:
        name = words[0]
        if name in instances or name in capacitors:
            raise NetlistError(f"{name} is placed twice")
        plain, parameters = split_parameters(words[1:])
        if name.startswith("x"):
            if len(plain) < 2:
                raise NetlistError(f"{name} has no subcircuit")
            cell = plain[-1]
            if cell not in ports_of:
                raise NetlistError(f"{name} places {cell}, which no cell defines")
            if "m" in parameters:
                raise NetlistError(f"{name} carries m={parameters['m']}; repeat the instance instead")
            if len(plain) - 1 != len(ports_of[cell]):
                raise NetlistError(f"{name} has {len(plain) - 1} nets, but {cell} has {len(ports_of[cell])} ports")
            instances[name] = (cell, plain[:-1], parameters)
        elif name.startswith("c"):
            if len(plain) != 3:
                raise NetlistError(f"{name} needs two nets and a value")
            if parameters.pop("m", "1") != "1":
                raise NetlistError(f"{name} carries a multiplier")
            capacitors[name] = (plain[:2], number(plain[2]), parameters)
        else:
            raise NetlistError(f"{name}: only instances and capacitors are expected at the top level")
    return instances, capacitors


def compare(reference_text, drawn_text, top, leaf_text):
    """Differences of the drawn netlist from the reference, as a list of sentences."""
    ports_of = {name: ports for name, (ports, _) in subcircuits(leaf_text).items()}
    reference = subcircuits(reference_text)
    drawn = subcircuits(drawn_text)
    for label, found in (("reference", reference), ("drawn netlist", drawn)):
        if top not in found:
            raise NetlistError(f"the {label} has no .subckt {top}")
    reference_ports, reference_lines = reference[top]
    drawn_ports, drawn_lines = drawn[top]
    reference_instances, reference_capacitors = elements(reference_lines, ports_of)
    drawn_instances, drawn_capacitors = elements(drawn_lines, ports_of)

    differences = []
    if drawn_ports != reference_ports:
        differences.append(f"ports are {' '.join(drawn_ports)}, not {' '.join(reference_ports)}")

    # net names may differ inside, but only one to one
    forward = {port: port for port in reference_ports}
    backward = {port: port for port in reference_ports}

    def same_net(reference_net, drawn_net):
        if forward.setdefault(reference_net, drawn_net) != drawn_net:
            return False
        return backward.setdefault(drawn_net, reference_net) == reference_net

    for name in sorted(set(reference_instances) - set(drawn_instances)):
        differences.append(f"{name} is missing")
    for name in sorted(set(drawn_instances) - set(reference_instances)):
        differences.append(f"{name} is not in the reference")
    for name in sorted(set(reference_instances) & set(drawn_instances)):
        reference_cell, reference_nets, reference_parameters = reference_instances[name]
        drawn_cell, drawn_nets, drawn_parameters = drawn_instances[name]
        if drawn_cell != reference_cell:
            differences.append(f"{name} places {drawn_cell}, not {reference_cell}")
            continue
        if drawn_parameters != reference_parameters:
            differences.append(f"{name} has parameters {drawn_parameters}, not {reference_parameters}")
        for port, reference_net, drawn_net in zip(ports_of[reference_cell], reference_nets, drawn_nets):
            if not same_net(reference_net, drawn_net):
                differences.append(f"{name} pin {port} is on {drawn_net}, where the reference has {reference_net}")

    for name in sorted(set(reference_capacitors) - set(drawn_capacitors)):
        differences.append(f"{name} is missing")
    for name in sorted(set(drawn_capacitors) - set(reference_capacitors)):
        differences.append(f"{name} is not in the reference")
    for name in sorted(set(reference_capacitors) & set(drawn_capacitors)):
        reference_nets, reference_value, reference_parameters = reference_capacitors[name]
        drawn_nets, drawn_value, drawn_parameters = drawn_capacitors[name]
        if not all(same_net(a, b) for a, b in zip(reference_nets, drawn_nets)):
            differences.append(f"{name} is on {' '.join(drawn_nets)}, where the reference has {' '.join(reference_nets)}")
        if abs(drawn_value - reference_value) > 1e-6 * abs(reference_value):
            differences.append(f"{name} is {drawn_value:g} F, not {reference_value:g} F")
        if drawn_parameters != reference_parameters:
            differences.append(f"{name} has parameters {drawn_parameters}, not {reference_parameters}")
    return differences
