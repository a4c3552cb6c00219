import math
import os
import re
import subprocess

from meas.table import MeasureError

INCLUDE = re.compile(r"^\s*\.include\s+\.\./cells/(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"\berror\b|failed|aborted|could not find|no such", re.IGNORECASE)

# the top level is not a listed cell, so it is the only cell that a deck still includes itself
TOP = "abbdsm.spice"


def prepared(path, header, netlist, root, params=None):
    """A plain deck with its cell includes replaced by the corner's header and netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    params = dict(params or {})
    found = set()
    text, placed = [], False
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            if not placed:
                text += [f".include {header}", f".include {netlist}"]
                placed = True
            if match[1] == TOP:
                text.append(f".include {os.path.join(root, 'cells', TOP)}")
            continue
        if line.lower().startswith(".param") and params:
            words = line.split()
            for index, word in enumerate(words[1:], start=1):
                name, equals, _ = word.partition("=")
                if equals and name in params:
                    words[index] = f"{name}={params[name]}"
                    found.add(name)
            line = " ".join(words)
        text.append(line)
    if not placed:
        raise MeasureError(f"{path}: no cell include to replace")
    missing = sorted(set(params) - found)
    if missing:
        raise MeasureError(f"{path}: no .param {', '.join(missing)}")
    return "\n".join(text) + "\n"


def figures(log):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def failures(log, may_fail=()):
    """Lines of a log that void its run: errors and failed measures, less those that name only
    figures in may_fail. A failed gmin step that the next method recovers is only a warning."""
    allowed = re.compile(r"\b(" + "|".join(map(re.escape, may_fail)) + r")\b") if may_fail else None
    return [line.strip() for line in log.splitlines()
            if FAILURE.search(line) and not line.lstrip().startswith(("Warning:", "Note:"))
            and not (allowed and allowed.search(line))]


def kept(log, may_fail=()):
    """The figures of a log, less those in may_fail that a failure line names."""
    named = failures(log)
    return {key: value for key, value in figures(log).items()
            if key not in may_fail or not any(re.search(rf"\b{re.escape(key)}\b", line) for line in named)}


def run(text, folder, name, needed=(), timeout=3600, may_fail=()):
    """Runs one deck in its own folder; any error line, a bad exit or a missing figure fails it.

    An error line that names only figures listed in may_fail is let pass, for a deck whose other
    figures are not used where they fail; the figures that such a line names are then dropped.
    """
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit status {result.returncode}, see {folder}/{name}.log")
    bad = failures(log, may_fail)
    if bad:
        raise MeasureError(f"{name}: {bad[0]}")
    values = kept(log, may_fail)
    for key in needed:
        if key not in values or not math.isfinite(values[key]):
            raise MeasureError(f"{name}: no figure {key} in the log")
    return values
