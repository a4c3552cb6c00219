import cmath
import math
import os
import re

from meas.table import MeasureError, crossings, read_columns, value_at
from model import budget, decks

MIM = "sky130_fd_pr__cap_mim_m3_1"
GRID_POINTS = 128
GAIN_FLOOR = 10.0
SETTLE_BEFORE = 5e-9
SETTLE_HOLD = 5e-6
DECISION = ("t_p1_up", "t_d_up", "t_p1_down", "t_d_down", "t_rise_ns", "t_fall_ns", "t_decide_ns")

# the model's own decision delay from the clk rise (T_DECIDE_NS in model/abbdsm.sv), kept where
# the comparator bench gives no decision time
DEFAULT_DECIDE_NS = 10.0

# op-amp 1 noise from here up folds into the band when the end of p2 samples it: half the clock rate
FOLD_START = budget.RATE / 2

# each integrator's charge nodes: the summing node (inn is joined to it at the top level), the
# sampling plate, the output, and the driven side of each sampling capacitor
INTEGRATORS = {
    "integ1": {"inputs": ("drive",)},
    "integ2": {"inputs": ("sample", "dac")},
}


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A SPICE value with an optional scale suffix (10f, 1.5p, 2e-15)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    scale = 1e6 if match[2] == "meg" else SUFFIXES.get(match[2], 1.0)
    return float(match[1]) * scale


def read_cell_capacitors(path, cell):
    """MIM units by node pair, their sizes by node pair, and other capacitors by node pair, of one subcircuit."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    inside, seen = False, False
    units, sizes, parasitic = {}, {}, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x") and MIM in words:
            nodes = tuple(sorted(words[1:3]))
            fields = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                size = (float(fields["w"]), float(fields["l"]))
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: MIM unit without w and l: {line}") from None
            sizes.setdefault(nodes, set()).add(size)
            units[nodes] = units.get(nodes, 0) + 1
        elif head.startswith("c") and len(words) >= 4:
            nodes = tuple(sorted(words[1:3]))
            try:
                value = spice_number(words[3])
            except ValueError:
                raise MeasureError(f"{path}: unreadable capacitor: {line}") from None
            parasitic[nodes] = parasitic.get(nodes, 0.0) + value
    if not seen:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return units, sizes, parasitic


def charge_unit(sizes, cell):
    """The side of the square MIM unit that every capacitor on the plate or the summing node uses."""
    found = set()
    for nodes, pair_sizes in sizes.items():
        if {"plate", "sum", "inn"} & set(nodes):
            found |= pair_sizes
    if len(found) != 1:
        raise MeasureError(f"{cell}: the charge capacitors use {len(found)} MIM unit sizes")
    width, length = found.pop()
    if width != length:
        raise MeasureError(f"{cell}: the MIM unit is {width} x {length} um, not square")
    return width


def charge_capacitances(units, parasitic, unit_farad, inputs):
    """Effective sampling, integrating and parasitic capacitances of one integrator, in farads.

    A capacitor from a driven input to the plate or the summing node adds to that input's
    sampling capacitor, one from the output to the plate or the summing node adds to ci, and
    one from the plate or the summing node to any other net is a parasitic of that node.
    """
    def node(name):
        return "sum" if name == "inn" else name

    total = {}
    for nodes, count in units.items():
        key = tuple(sorted(map(node, nodes)))
        total[key] = total.get(key, 0.0) + count * unit_farad
    for nodes, value in parasitic.items():
        key = tuple(sorted(map(node, nodes)))
        total[key] = total.get(key, 0.0) + value

    sampling = {name: 0.0 for name in inputs}
    integrating = sum_load = plate_load = 0.0
    for (first, second), value in total.items():
        pair = {first, second}
        if pair == {"plate", "sum"} or first == second:
            continue
        inner = pair & {"plate", "sum"}
        if not inner:
            continue
        other = (pair - inner).pop() if len(pair - inner) == 1 else None
        if other in inputs:
            sampling[other] += value
        elif other == "out":
            integrating += value
        elif "sum" in inner:
            sum_load += value
        else:
            plate_load += value
    if integrating <= 0 or any(value <= 0 for value in sampling.values()):
        raise MeasureError(f"no integrating or sampling capacitor found among {sorted(total)}")
    return sampling, integrating, sum_load, plate_load


def transfer_curve(path, out, inn, vgnd, points=GRID_POINTS, floor=GAIN_FLOOR):
    """The virtual-ground error vgnd - inn against the output, on a uniform grid over the swing.

    The swing is the range about the middle of the sweep where the incremental gain stays above
    floor; the grid's ends are the swing limits.
    """
    _, (outputs, inputs, grounds) = read_columns(path, [out, inn, vgnd])
    pairs = sorted((y, ground - x) for y, x, ground in zip(outputs, inputs, grounds))
    if len(pairs) < 8:
        raise MeasureError(f"{path}: {len(pairs)} points in the transfer curve")
    ys = [y for y, _ in pairs]
    errors = [error for _, error in pairs]
    middle = min(range(len(ys)), key=lambda index: abs(ys[index] - 0.5 * (ys[0] + ys[-1])))

    def steep(index):
        dy = ys[index + 1] - ys[index]
        de = errors[index + 1] - errors[index]
        return dy > 0 and (de <= 0 or dy / de >= floor)

    low = middle
    while low > 0 and steep(low - 1):
        low -= 1
    high = middle
    while high < len(ys) - 1 and steep(high):
        high += 1
    if ys[high] - ys[low] < 0.5:
        raise MeasureError(f"{path}: the swing is {ys[low]:.3f} to {ys[high]:.3f} V")
    step = (ys[high] - ys[low]) / (points - 1)
    grid = [ys[low] + index * step for index in range(points)]
    values = [interpolate(ys[low:high + 1], errors[low:high + 1], y) for y in grid]
    return ys[low], step, values


def interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1]) if xs[index] > xs[index - 1] else 0.0
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def gain_at(low, step, values, y):
    index = min(max(int((y - low) / step), 0), len(values) - 2)
    slope = (values[index + 1] - values[index]) / step
    return 1.0 / slope if slope > 0 else math.inf


def settling_error(time, phase, output, vdd, width):
    """Share of the step still missing when p2 ends, width after it rose; the step's final value
    is taken 5 us into a held p2, and a step under 50 mV is no step."""
    edges = crossings(time, phase, vdd / 2, rising=True)
    if not edges:
        raise MeasureError("p2 never rises")
    start = edges[0]
    initial = value_at(time, output, start - SETTLE_BEFORE)
    final = value_at(time, output, start + SETTLE_HOLD)
    if abs(final - initial) < 0.05:
        raise MeasureError(f"the step went from {initial:.4f} V to {final:.4f} V")
    return (final - value_at(time, output, start + width)) / (final - initial)


def worse(first, second):
    """The value of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def one_pole_sample(floor, bandwidth):
    """Sampled rms of a white input density through a one-pole closed loop of the given bandwidth,
    whose noise bandwidth is pi/2 times its own: the folded estimate before the closed-loop
    integral, kept for comparison."""
    if floor <= 0 or bandwidth <= 0:
        raise MeasureError(f"no noise floor ({floor:g} V/rtHz) or loop bandwidth ({bandwidth:g} Hz)")
    return floor * math.sqrt(math.pi / 2 * bandwidth)


def log_frequency_value(frequencies, values, frequency):
    """A value of a sweep at one frequency, interpolated linearly in log frequency."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the sweep ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    return interpolate([math.log(f) for f in frequencies], values, math.log(frequency))


def closed_loop_share(loop_db, loop_deg):
    """|T / (1 + T)| squared, for a loop gain T given in dB and degrees: the share of the op-amp's
    input noise power that reaches the summing node with the loop closed."""
    gain = 10 ** (loop_db / 20) * cmath.exp(1j * math.radians(loop_deg))
    return abs(gain / (1 + gain)) ** 2


def folded_sample(frequency, density, loop_frequency, loop_db, loop_deg, start=FOLD_START):
    """Sampled rms, volts, of op-amp 1's input noise density through the closed loop T/(1+T), from
    start (the band that folds) to the top of both sweeps.

    The density (V/rtHz) is interpolated in log-log and the loop gain (dB, degrees) in log
    frequency, and the power is summed by the trapezoid rule in log frequency.
    """
    if len(frequency) != len(density) or not len(loop_frequency) == len(loop_db) == len(loop_deg):
        raise MeasureError("a noise or loop sweep has columns of unequal length")
    if any(value <= 0 for value in density):
        raise MeasureError("a noise density is not positive")
    top = min(frequency[-1], loop_frequency[-1])
    if not max(frequency[0], loop_frequency[0]) <= start < top:
        raise MeasureError(f"the sweeps ({frequency[0]:g} to {frequency[-1]:g} Hz and {loop_frequency[0]:g} to "
                           f"{loop_frequency[-1]:g} Hz) do not hold {start:g} Hz and above")
    points = [start] + [f for f in frequency if start < f < top] + [top]
    log_density = [math.log(value) for value in density]
    power = []
    for f in points:
        spectral = math.exp(log_frequency_value(frequency, log_density, f)) ** 2
        share = closed_loop_share(log_frequency_value(loop_frequency, loop_db, f),
                                  log_frequency_value(loop_frequency, loop_deg, f))
        power.append(spectral * share * f)
    total = sum(0.5 * (power[index - 1] + power[index]) * math.log(points[index] / points[index - 1])
                for index in range(1, len(points)))
    return math.sqrt(total)


class Corner:
    """Runs the block decks at the corner given by signoff's environment and keeps their figures.

    Each deck runs at most once for one Corner, so a bench that builds one Corner runs no deck
    twice; a second run of the same deck is an error.
    """

    def __init__(self, root, folder, environment):
        self.root = root
        self.folder = folder
        self.ran = []
        self.notes = []
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.levels = {name: float(environment[f"SIGNOFF_{name.upper()}"])
                           for name in ("v_refp", "v_refn", "v_cm", "v_gnd")}
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise MeasureError(f"unreadable corner setting: {error}") from None

    def deck(self, name, needed=(), params=None, may_fail=()):
        if name in self.ran:
            raise MeasureError(f"{name}: the deck would run twice in one bench run")
        self.ran.append(name)
        text = decks.prepared(os.path.join(self.root, "benches", f"{name}.sp"), self.header, self.netlist,
                              self.root, params)
        return decks.run(text, os.path.join(self.folder, name), name, needed, may_fail=may_fail)

    def parameters(self, noise=True):
        """The model's parameters and the figures behind them.

        Without noise, the parameters of the noiseless model alone (capacitor ratios, transfer
        curves, settling, comparator), from model_blocks without its noise sweep, model_phases,
        int1_settle and cmp_decide. With it, also op-amp 1's in-band and folded noise, from model_blocks'
        noise sweep, ota1_noise and int1_loop.
        """
        figures, params = {}, {name.replace("v_", "v"): value for name, value in self.levels.items()}
        capacitors, unit_sizes = {}, {}
        for cell in INTEGRATORS:
            capacitors[cell] = read_cell_capacitors(self.netlist, cell)
            unit_sizes[cell] = charge_unit(capacitors[cell][1], cell)
        blocks = self.deck("model_blocks", ["unit1_ff", "unit2_ff"],
                           {"unit1_w": unit_sizes["integ1"], "unit2_w": unit_sizes["integ2"],
                            "noise1": 1 if noise else 0})
        blocks.update(self.deck("model_phases", ["p1_ns", "p2_ns", "p1_lag_ns"]))

        # capacitor ratios
        for cell, unit in (("integ1", blocks["unit1_ff"]), ("integ2", blocks["unit2_ff"])):
            units, _, parasitic = capacitors[cell]
            sampling, integrating, sum_load, plate_load = charge_capacitances(
                units, parasitic, unit * 1e-15, INTEGRATORS[cell]["inputs"])
            number = cell[-1]
            figures[f"ci{number}_ff"] = integrating * 1e15
            figures[f"csum{number}_ff"] = sum_load * 1e15
            figures[f"cplate{number}_ff"] = plate_load * 1e15
            params[f"sum{number}"] = sum_load / integrating
            params[f"plate{number}"] = plate_load / integrating
            if cell == "integ1":
                figures["cs1_ff"] = sampling["drive"] * 1e15
                params["a1"] = sampling["drive"] / integrating
            else:
                figures["cs2_ff"] = sampling["sample"] * 1e15
                figures["cd2_ff"] = sampling["dac"] * 1e15
                params["a2"] = sampling["sample"] / integrating
                params["b2"] = sampling["dac"] / integrating

        # op-amp transfer curves and swing
        for number in ("1", "2"):
            low, step, values = transfer_curve(os.path.join(self.folder, "model_blocks", f"model_curve{number}.txt"),
                                               f"v(out{number})", f"v(inn{number})", f"v(vgnd{number})")
            params[f"curve{number}_low"] = low
            params[f"curve{number}_step"] = step
            for index, value in enumerate(values):
                params[f"curve{number}_{index}"] = value
            figures[f"y{number}_swing_low_v"] = low
            figures[f"y{number}_swing_high_v"] = low + step * (len(values) - 1)
            figures[f"gain{number}_vcm_db"] = 20 * math.log10(gain_at(low, step, values, self.levels["v_cm"]))
            figures[f"vos{number}_mv"] = 1e3 * interpolate([low + index * step for index in range(len(values))],
                                                           values, self.levels["v_cm"])
        figures["p2_ns"] = blocks["p2_ns"]

        # settling at the end of p2: integrator 1's full-scale step, and in the same run integrator
        # 2, its load, stepping by its dac charge alone (b2 times 0.5 V)
        self.deck("int1_settle")
        time, (phase_rise, out_rise, out2_rise, phase_fall, out_fall, out2_fall) = read_columns(
            os.path.join(self.folder, "int1_settle", "int1_settle.txt"),
            ["v(p2_rise)", "v(out_rise)", "v(out2_rise)", "v(p2_fall)", "v(out_fall)", "v(out2_fall)"])
        width = blocks["p2_ns"] * 1e-9
        params["settle1"] = worse(settling_error(time, phase_rise, out_rise, self.vdd, width),
                                  settling_error(time, phase_fall, out_fall, self.vdd, width))
        params["settle2"] = worse(settling_error(time, phase_rise, out2_rise, self.vdd, width),
                                  settling_error(time, phase_fall, out2_fall, self.vdd, width))
        figures["settle1_ppm"] = params["settle1"] * 1e6
        figures["settle2_ppm"] = params["settle2"] * 1e6

        # comparator: trip point and hysteresis, and the decision time at 1 mV overdrive, which the
        # model adds to the phase generator's lag from the clk rise to p1. The decision time only
        # places bs inside the period, so where that part of the deck finds no decision the model
        # keeps its default.
        comparator = self.deck("cmp_decide", ["trip_mv", "hyst_mv"], may_fail=DECISION)
        params["trip"] = comparator["trip_mv"] * 1e-3
        params["hysteresis"] = comparator["hyst_mv"] * 1e-3
        figures.update({name: comparator[name] for name in ("trip_mv", "hyst_mv")})
        figures["p1_lag_ns"] = blocks["p1_lag_ns"]
        params["t_decide_ns"], note = decision_delay(blocks["p1_lag_ns"], comparator.get("t_decide_ns"))
        if note:
            self.notes.append(note)

        if noise:
            figures.update(self.noise(blocks))
        return params, figures

    def noise(self, blocks):
        """Op-amp 1's noise: the band from its own bench, and the folded share from the density of
        model_blocks' sweep through the closed loop in p2 at 0.9 V from the loop bench."""
        figures = {"vn_band_uv": self.deck("ota1_noise", ["vn_uv"])["vn_uv"]}
        loop = self.deck("int1_loop", ["ugf_p2_900mv"])
        figures["loop_ugf_mhz"] = loop["ugf_p2_900mv"] * 1e-6
        frequency, (density,) = read_columns(os.path.join(self.folder, "model_blocks", "model_noise1.txt"),
                                             ["inoise_spectrum"])
        loop_frequency, (loop_db, loop_deg) = read_columns(
            os.path.join(self.folder, "int1_loop", "int1_loop_p2_900mv.txt"), ["loop_db", "loop_deg"])
        figures["fold_uv"] = 1e6 * folded_sample(frequency, density, loop_frequency, loop_db, loop_deg)

        # the estimate it replaced: the lowest density from 100 kHz to 1 MHz through a one-pole
        # loop at the loop's unity-gain frequency
        floor = [d for f, d in zip(frequency, density) if 1e5 <= f <= 1e6]
        if not floor:
            raise MeasureError("no noise density from 100 kHz to 1 MHz")
        figures["floor_nv"] = 1e9 * min(floor)
        figures["fold_one_pole_uv"] = 1e6 * one_pole_sample(min(floor), figures["loop_ugf_mhz"] * 1e6)
        return figures


def decision_delay(lag_ns, decide_ns):
    """The model's delay from the clk rise to bs, and a note where it is the model's default."""
    if lag_ns is None or not 0 < lag_ns < 100:
        raise MeasureError(f"the lag from the clk rise to p1 is {lag_ns} ns")
    if decide_ns is None or not math.isfinite(decide_ns) or decide_ns <= 0:
        return DEFAULT_DECIDE_NS, ("param_t_decide_ns is the model's default: cmp_decide gave no decision time "
                                   "at 1 mV overdrive at this corner, and the delay only places bs inside the period")
    return lag_ns + decide_ns, None
