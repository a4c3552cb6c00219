"""Flattens one subcircuit of a SPICE file into kit devices and capacitors, with parameters evaluated.

python3 scripts/flatten_spice.py FILE TOP > FLAT.spice
"""
import re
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


def main(argv):
    path, top = argv
    subcircuits = read(path)
    cell = subcircuits[top]
    out = []
    expand(subcircuits, top, {port: port for port in cell["ports"]}, {}, "", out)
    print(f".subckt {top} {' '.join(cell['ports'])}")
    print("\n".join(out))
    print(f".ends {top}")


if __name__ == "__main__":
    main(sys.argv[1:])
