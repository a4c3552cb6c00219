import argparse
import csv
import math
import pathlib
import sys
import tomllib

WHOLE_MODULATOR = {"mod", "agree", "en_off_on"}
DRAWN = {"integ1", "integ2"}
UNDRAWN = {"cmp", "phases", "bias"}
LOGIC = {"dec_sim": "RTL", "dec_flow": "routed"}
CONDITIONS = {"v_in": ("vin", "V")}

VIEWS = [
    ("extracted", "The integrator's drawn layout, extracted with capacitance only. The blocks that are not "
                  "drawn and that the bench places around it (bias, phases, cmp) are simulated from their "
                  "netlists."),
    ("schematic", "The block's netlist, with junction areas and estimated wire loads."),
    ("modulator", "The whole modulator on transistors: integ1 and integ2 extracted, cmp, phases and bias "
                  "from their netlists."),
    ("model", "The real-number SystemVerilog model, with parameters from block benches at the corner."),
    ("RTL", "The decimator's SystemVerilog in Icarus."),
    ("routed", "The decimator after the OpenROAD flow on sky130_fd_sc_hd."),
]


class TableError(Exception):
    pass


def load_config(path):
    """Corners, benches and rows of a configuration and the files that it includes."""
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": []}
    root = path.resolve().parent.parent
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(root / include)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def view_of(row):
    """The netlist that a row's figure comes from, from its bench and cell."""
    bench = row["figure"].split(".", 1)[0]
    cell = row.get("cell")
    if bench == "model":
        return "model"
    if bench in LOGIC:
        return LOGIC[bench]
    if bench in WHOLE_MODULATOR:
        return "modulator"
    if row.get("samples"):
        # the offset samples are simulated on the schematic
        return "schematic"
    if cell in DRAWN:
        return "extracted"
    if cell in UNDRAWN:
        return "schematic"
    raise TableError(f"row {row['name']}: no view for bench {bench} and cell {cell}")


def limit_of(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise TableError(f"row {row['name']} has no limit")


def read_values(path):
    """Figures of values.csv by row, condition and corner."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise TableError(f"{path}: the header is not {','.join(header)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        row, where, value, unit, _ = fields
        try:
            figure = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise TableError(f"{path}:{number}: {value} is not finite")
        words = where.replace(",", " ").split()
        if not words:
            raise TableError(f"{path}:{number}: no corner")
        corner = words[0]
        try:
            condition = tuple((name, float(level)) for name, level in (word.split("=", 1) for word in words[1:] if "=" in word))
        except ValueError:
            raise TableError(f"{path}:{number}: {where!r} has a level that is not a number") from None
        key = (row, condition, corner)
        if key in values:
            raise TableError(f"{path}:{number}: {row} at {where} is given twice")
        values[key] = (figure, unit)
    return values


def text_of(figure):
    return f"{figure:.4g}"


def condition_text(condition):
    words = []
    for name, level in condition:
        shown, unit = CONDITIONS.get(name, (name, ""))
        words.append(f"{shown} = {level:g}" + (f" {unit}" if unit else ""))
    return ", ".join(words)


def table(config, values, run):
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise TableError("the configuration has no corners")
    typical = [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"]
    rows = {row["name"]: row for row in config["spec"]}
    unknown = sorted({row for row, _, _ in values} - set(rows))
    if unknown:
        raise TableError(f"values.csv has rows that the configuration lacks: {', '.join(unknown)}")
    bad_corners = sorted({corner for _, _, corner in values} - set(corners))
    if bad_corners:
        raise TableError(f"values.csv has corners that the configuration lacks: {', '.join(bad_corners)}")

    lines = [
        f".. generated by scripts/datasheet_table.py from spec/values.csv of {run}; edit the script, not this file",
        "",
        f".. list-table:: Figures of {run}",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Unit",
        *[f"     - {corner}" for corner in corners],
        "     - View",
    ]
    for name, row in rows.items():
        conditions = sorted({condition for row_name, condition, _ in values if row_name == name}) or [()]
        for condition in conditions:
            label = name + (f", {condition_text(condition)}" if condition else "")
            if row.get("stretch"):
                label += " (stretch)"
            if row.get("about"):
                label += f": {row['about']}"
            own = row.get("corners", typical if row.get("samples") else corners)
            cells, units = [], set()
            for corner in corners:
                found = values.get((name, condition, corner))
                if found:
                    cells.append(text_of(found[0]))
                    units.add(found[1])
                else:
                    cells.append("not measured" if corner in own else "")
            unit = row.get("unit", "")
            if units - {unit}:
                raise TableError(f"row {name}: values.csv gives unit {', '.join(sorted(units))}, the row {unit!r}")
            lines += [f"   * - {label}", f"     - {limit_of(row)}", f"     - {unit}"]
            lines += [f"     - {cell}" for cell in cells]
            lines.append(f"     - {view_of(row)}")

    lines += ["", ".. list-table:: Views", "   :header-rows: 1", "", "   * - View", "     - Netlist simulated"]
    used = {view_of(row) for row in rows.values()}
    for view, meaning in VIEWS:
        if view in used:
            lines += [f"   * - {view}", f"     - {meaning}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from a signoff run's values.csv")
    parser.add_argument("values", help="build/signoff/abbdsm/spec/values.csv of the run")
    parser.add_argument("--run", required=True, help="the run, as the caption names it (the CI run of a commit)")
    parser.add_argument("--config", default="signoff/abbdsm.toml")
    parser.add_argument("--output", default="doc/datasheet_table.rst")
    options = parser.parse_args(argv)
    try:
        text = table(load_config(options.config), read_values(options.values), options.run)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
