import math
import os

from meas.table import MeasureError, read_columns
from model import blocks, budget

# the driven side of each sampling capacitor in each integrator's side subcircuit
INTEGRATORS = {
    "integ1fd": {"inputs": ("drive",), "number": "1"},
    "integ2fd": {"inputs": ("sample", "dac"), "number": "2"},
}

# the lowest noise bin that the SNDR measurement counts at 2^16 points, 6 x 1 MHz / 65536
BAND_LOW = 92.0

# op-amp 1's noise above its white floor in the band, as a first-order low-pass sequence
FLICKER_POLE_HZ = 100.0
FLICKER_GRID = 4000


def read_subcircuits(path):
    """Every subcircuit of a netlist: its ports and its lines, continuations joined."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current]["lines"].append(words)
    return cells


def instances(cells, cell):
    """The subcircuit instances in one cell, as (instance, subcircuit, nets)."""
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell}")
    found = []
    for words in cells[cell]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) >= 2 and plain[-1] in cells:
            found.append((words[0], plain[-1], plain[:-1]))
    return found


def side_capacitors(path, cell):
    """MIM units and other capacitors of one side of a fully differential integrator, by the side
    subcircuit's own node names: the subcircuit with MIM units that cell places twice, plus the
    capacitors that cell itself puts on the nets of its first instance (wire estimates).
    """
    cells = read_subcircuits(path)
    placed = {}
    for name, subcircuit, nets in instances(cells, cell):
        placed.setdefault(subcircuit, []).append((name, nets))
    pairs = [subcircuit for subcircuit, found in placed.items()
             if len(found) == 2 and blocks.read_cell_capacitors(path, subcircuit)[0]]
    if len(pairs) != 1:
        raise MeasureError(f"{cell}: {len(pairs)} subcircuits with MIM units placed twice, where one side is expected")
    side, sides = pairs[0], placed[pairs[0]]
    units, sizes, parasitic = blocks.read_cell_capacitors(path, side)
    ports = cells[side]["ports"]
    nets = sides[0][1]
    if len(nets) != len(ports):
        raise MeasureError(f"{cell}: {sides[0][0]} has {len(nets)} nets for the {len(ports)} ports of {side}")
    inside = {net: port for net, port in zip(nets, ports)}
    top_units, _, top_parasitic = blocks.read_cell_capacitors(path, cell)
    for nodes in top_units:
        if any(node in inside for node in nodes):
            raise MeasureError(f"{cell}: MIM units on {' '.join(nodes)}, outside its side subcircuit")
    for nodes, value in top_parasitic.items():
        renamed = tuple(sorted(inside.get(node, f"{cell}:{node}") for node in nodes))
        if any(node in inside for node in nodes):
            parasitic[renamed] = parasitic.get(renamed, 0.0) + value
    return side, units, sizes, parasitic


def split_offset(low, step, values):
    """The curve's error at zero output, and the curve less it."""
    offset = blocks.interpolate([low + index * step for index in range(len(values))], values, 0.0)
    return offset, [value - offset for value in values]


def flicker_drive(band_rms, pole_hz=FLICKER_POLE_HZ, rate=budget.RATE, low=BAND_LOW, high=budget.BAND):
    """Pole and drive, volts rms a sample, of x[n] = pole x[n-1] + drive w[n] with w unit white,
    so that x holds band_rms from low to high."""
    if band_rms < 0 or not 0 < low < high < rate / 2:
        raise MeasureError(f"no low-frequency noise sequence for {band_rms:g} V from {low:g} to {high:g} Hz")
    pole = math.exp(-2 * math.pi * pole_hz / rate)
    step = (high - low) / FLICKER_GRID
    power = 0.0
    for index in range(FLICKER_GRID + 1):
        frequency = low + index * step
        omega = 2 * math.pi * frequency / rate
        density = 2 / rate / (1 - 2 * pole * math.cos(omega) + pole * pole)
        power += density * step * (0.5 if index in (0, FLICKER_GRID) else 1.0)
    return pole, band_rms / math.sqrt(power)


def ktc_sample(capacitance, temp_c):
    """Differential kT/C of one clock period, rms, with capacitance per side: both sides sample
    in p1 and in p2, 4kT/C."""
    return math.sqrt(2) * budget.ktc_sample(capacitance, temp_c)


def noise_split(band_rms, floor, low=BAND_LOW, high=budget.BAND):
    """The part of an in-band noise that its white floor leaves, volts rms; zero where the floor
    alone holds more."""
    if band_rms <= 0 or floor <= 0:
        raise MeasureError(f"no in-band noise ({band_rms:g} V) or white floor ({floor:g} V/rtHz)")
    return math.sqrt(max(band_rms ** 2 - floor ** 2 * (high - low), 0.0))


class Corner(blocks.Corner):
    """The fully differential blocks at the corner given by signoff's environment."""

    def parameters(self, noise=True):
        """The fully differential model's parameters and the figures behind them.

        Without noise, those of the noiseless model alone, from fd_model_int1 without its noise
        sweeps, fd_model_int2, fd_model_phases, fd_model_settle and cmp_decide; with it, also
        fd_model_fold.
        """
        figures, params = {}, {"vrefp": self.levels["v_refp"], "vrefn": self.levels["v_refn"]}
        sides = {cell: side_capacitors(self.netlist, cell) for cell in INTEGRATORS}
        units = {cell: blocks.charge_unit(sides[cell][2], sides[cell][0]) for cell in INTEGRATORS}
        blocks_run = self.deck("fd_model_int1", ["unit1_ff", "unit2_ff"] + (["vn1_band_uv"] if noise else []),
                               {"unit1_w": units["integ1fd"], "unit2_w": units["integ2fd"], "noise1": int(noise)})
        self.deck("fd_model_int2")

        # capacitor ratios per side, from the unit's capacitance at the corner
        for cell, description in INTEGRATORS.items():
            _, cell_units, _, parasitic = sides[cell]
            number = description["number"]
            sampling, integrating, sum_load, plate_load = blocks.charge_capacitances(
                cell_units, parasitic, blocks_run[f"unit{number}_ff"] * 1e-15, description["inputs"])
            figures[f"ci{number}_ff"] = integrating * 1e15
            figures[f"csum{number}_ff"] = sum_load * 1e15
            figures[f"cplate{number}_ff"] = plate_load * 1e15
            params[f"sum{number}"] = sum_load / integrating
            params[f"plate{number}"] = plate_load / integrating
            if number == "1":
                figures["cs1_ff"] = sampling["drive"] * 1e15
                params["a1"] = sampling["drive"] / integrating
            else:
                figures["cs2_ff"] = sampling["sample"] * 1e15
                figures["cd2_ff"] = sampling["dac"] * 1e15
                params["a2"] = sampling["sample"] / integrating
                params["b2"] = sampling["dac"] / integrating

        # differential transfer curves; op-amp 1's offset is kept apart, since the chopper moves it
        for number in ("1", "2"):
            low, step, values = blocks.transfer_curve(
                os.path.join(self.folder, f"fd_model_int{number}", f"fd_curve{number}.txt"),
                                                      f"y{number}d", f"v(inn{number}p)", f"v(inn{number}n)")
            offset, rest = split_offset(low, step, values)
            if number == "1":
                params["offset1"] = offset
                values = rest
            params[f"curve{number}_low"] = low
            params[f"curve{number}_step"] = step
            for index, value in enumerate(values):
                params[f"curve{number}_{index}"] = value
            figures[f"y{number}d_swing_low_v"] = low
            figures[f"y{number}d_swing_high_v"] = low + step * (len(values) - 1)
            figures[f"gain{number}_db"] = 20 * math.log10(blocks.gain_at(low, step, values, 0.0))
            figures[f"vos{number}_mv"] = 1e3 * offset

        # phases and settling at the end of p2, both steps full scale for integrator 1 and the
        # dac charge alone for integrator 2
        phases = self.deck("fd_model_phases", ["p1_ns", "p2_ns", "p1_lag_ns"])
        figures["p2_ns"] = phases["p2_ns"]
        figures["p1_lag_ns"] = phases["p1_lag_ns"]
        self.deck("fd_model_settle")
        time, (phase_rise, y1_rise, y2_rise, phase_fall, y1_fall, y2_fall) = read_columns(
            os.path.join(self.folder, "fd_model_settle", "fd_model_settle.txt"),
            ["v(p2_rise)", "y1d_rise", "y2d_rise", "v(p2_fall)", "y1d_fall", "y2d_fall"])
        width = phases["p2_ns"] * 1e-9
        params["settle1"] = blocks.worse(blocks.settling_error(time, phase_rise, y1_rise, self.vdd, width),
                                         blocks.settling_error(time, phase_fall, y1_fall, self.vdd, width))
        params["settle2"] = blocks.worse(blocks.settling_error(time, phase_rise, y2_rise, self.vdd, width),
                                         blocks.settling_error(time, phase_fall, y2_fall, self.vdd, width))
        figures["settle1_ppm"] = params["settle1"] * 1e6
        figures["settle2_ppm"] = params["settle2"] * 1e6

        # comparator, as the single-ended model reads it
        comparator = self.deck("cmp_decide", ["trip_mv", "hyst_mv"], may_fail=blocks.DECISION)
        params["trip"] = comparator["trip_mv"] * 1e-3
        params["hysteresis"] = comparator["hyst_mv"] * 1e-3
        figures["trip_mv"] = comparator["trip_mv"]
        figures["hyst_mv"] = comparator["hyst_mv"]
        params["t_decide_ns"], note = blocks.decision_delay(phases["p1_lag_ns"], comparator.get("t_decide_ns"))
        if note:
            self.notes.append(note)

        if noise:
            params.update(self.noise_parameters(blocks_run, figures))
        return params, figures

    def noise_parameters(self, blocks_run, figures):
        """kT/C of Cs1 on both sides over both phases, op-amp 1's white floor in band, the summing
        nodes' noise from half the clock rate up that folds, and op-amp 1's low-frequency excess
        over its floor in band, which the chopper moves."""
        frequency, (density,) = read_columns(os.path.join(self.folder, "fd_model_int1", "fd_noise1.txt"),
                                             ["inoise_spectrum"])
        floor = [value for f, value in zip(frequency, density) if 1e5 <= f <= 1e6]
        if not floor:
            raise MeasureError("no noise density from 100 kHz to 1 MHz")
        floor = min(floor)
        band = blocks_run["vn1_band_uv"] * 1e-6
        excess = noise_split(band, floor)
        pole, drive = flicker_drive(excess)
        fold = self.deck("fd_model_fold", ["fold1_uv"])["fold1_uv"] * 1e-6
        figures["vn1_band_uv"] = band * 1e6
        figures["floor1_nv"] = floor * 1e9
        figures["vn1_excess_uv"] = excess * 1e6
        figures["fold1_uv"] = fold * 1e6
        return {
            "sigma_ktc": ktc_sample(figures["cs1_ff"] * 1e-15, self.temp),
            "sigma_band": floor * math.sqrt(budget.RATE / 2),
            "sigma_fold": fold,
            "sigma_flicker": drive,
            "flicker_pole": pole,
        }
