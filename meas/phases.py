import argparse
import sys

from meas.table import MeasureError, crossings, read_columns

PHASE = "xph."
COLUMNS = ["v(clk)", "v(en)", "v(p1)", "v(p1e)", "v(p2)", "v(p2p)", "v(p2n)", "v(rst)", "v(cmp_rstb)"] + [
    f"v({PHASE}{name})" for name in ("clkb", "phase1", "phase2", "late1", "extb", "wake1", "wake2", "wake3",
                                     "release", "run", "cmp_run")]

# each wake-sequence race: the signal that moves, the clock that it must keep clear of, and the
# level that the clock must have while it moves. clk_int, ext and rst_low are the complements
# of clkb, extb and rst.
RACES = [
    ("wake2", "wake1", "phase1", False),
    ("wake3", "wake2", "phase2", False),
    ("release", "wake3", "clk_int", False),
    ("rst", "rst_low", "p1", False),
    ("run", "release", "late1", False),
    ("p1", "wake3", "ext", False),
    ("p1e", "run", "phase1", True),
    ("p2", "run", "phase2", False),
    ("cmp", "cmp_rstb", "p1", False),
]
COMPLEMENTS = {"clk_int": "clkb", "ext": "extb", "rst_low": "rst"}
WAKES = 2


def edges(time, values, level):
    """Rising and falling crossings of one waveform, merged in time order as (time, rising)."""
    rises = [(when, True) for when in crossings(time, values, level, rising=True)]
    falls = [(when, False) for when in crossings(time, values, level, rising=False)]
    return sorted(rises + falls)


def race_margin(moves, clock, initial, high, start, end):
    """Least distance from each move of a signal to the nearest clock edge, in seconds.

    A move must fall while the clock is at the given level: the clock's last edge before it, or
    its initial level where it has none, must have put the clock there. A move with the clock at
    the other level counts as a margin of minus the distance, so that the row fails.
    """
    worst = None
    for when in moves:
        if not start <= when <= end:
            continue
        before = [edge for edge in clock if edge[0] <= when]
        after = [edge for edge in clock if edge[0] > when]
        level = before[-1][1] if before else initial
        distances = ([when - before[-1][0]] if before else []) + ([after[0][0] - when] if after else [])
        if not distances:
            raise MeasureError(f"the clock never moves around the move at {when * 1e6:.4f} us")
        distance = min(distances)
        margin = distance if level == high else -distance
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise MeasureError("the signal never moves inside the run")
    return worst


def pairs(first, second, span):
    """Delay from each time in first to the next time in second, if it comes within span."""
    found = []
    for when in first:
        later = [other for other in second if when < other <= when + span]
        if later:
            found.append(later[0] - when)
    return found


def timing(time, columns, vdd):
    """Gaps, p1e lead, p2 width and the race margins of every wake, in seconds."""
    named = dict(zip(COLUMNS, columns))

    def wave(name):
        if name in COMPLEMENTS:
            return [vdd - value for value in wave(COMPLEMENTS[name])]
        return named[f"v({PHASE}{name})" if f"v({PHASE}{name})" in named else f"v({name})"]

    half = vdd / 2
    if wave("en")[0] > half:
        raise MeasureError("en is high at the start, so the first wake is not seen")
    en_rises = crossings(time, wave("en"), half, rising=True)
    en_falls = crossings(time, wave("en"), half, rising=False)
    if len(en_rises) != WAKES:
        raise MeasureError(f"en rises {len(en_rises)} times where the bench has {WAKES} wakes")

    # gaps and widths from the output phases, after each wake
    rises = {name: crossings(time, wave(name), half, rising=True) for name in ("p1", "p1e", "p2", "p2p", "p2n")}
    falls = {name: crossings(time, wave(name), half, rising=False) for name in ("p1", "p1e", "p2", "p2p", "p2n")}
    if len(rises["p1"]) < 2 * WAKES or len(rises["p2"]) < 2 * WAKES:
        raise MeasureError(f"p1 rises {len(rises['p1'])} times and p2 {len(rises['p2'])} times, too few")
    if not rises["p2p"] or not rises["p2n"]:
        raise MeasureError("p2p or p2n never rises, so one dac select is not seen")
    span = 100e-9
    second_rises = sorted(rises["p2"] + rises["p2p"] + rises["p2n"])
    second_falls = sorted(falls["p2"] + falls["p2p"] + falls["p2n"])
    first_rises = sorted(rises["p1"] + rises["p1e"])
    gap12 = pairs(falls["p1"], second_rises, span)
    gap21 = pairs(second_falls, first_rises, span)
    lead = pairs(falls["p1e"], falls["p1"], span)
    width = pairs(rises["p2"], falls["p2"], 1e-6)
    for name, found in (("p1 to p2 gap", gap12), ("p2 to p1 gap", gap21), ("p1e lead", lead), ("p2 width", width)):
        if not found:
            raise MeasureError(f"no {name} in the run")

    # internal clocks of the wake flags
    waves = {name: wave(name) for name in ("phase1", "phase2", "late1", "p1", "ext", "clk_int")}
    clocks = {name: edges(time, values, half) for name, values in waves.items()}
    phase1_done = sorted(crossings(time, wave("phase1"), half, rising=False)
                         + crossings(time, wave("late1"), half, rising=False))
    phase2_rises = crossings(time, wave("phase2"), half, rising=True)
    phase2_falls = crossings(time, wave("phase2"), half, rising=False)
    phase1_rises = crossings(time, wave("phase1"), half, rising=True)
    clock_gap12 = pairs(phase1_done, phase2_rises, span)
    clock_gap21 = pairs(phase2_falls, phase1_rises, span)
    if not clock_gap12 or not clock_gap21:
        raise MeasureError("the internal phases never alternate")

    # every race of each wake, from en rising to the next en fall or the end
    ends = en_falls + [time[-1]]
    margins = {}
    for name, signal, clock, high in RACES:
        moves = crossings(time, wave(signal), half, rising=True)
        found = []
        for start in en_rises:
            end = min(when for when in ends if when > start)
            found.append(race_margin(moves, clocks[clock], waves[clock][0] > half, high, start, end))
        margins[name] = min(found)
    margins["clock12"] = min(clock_gap12)
    margins["clock21"] = min(clock_gap21)

    return {
        "gap12_min": min(gap12), "gap12_max": max(gap12),
        "gap21_min": min(gap21), "gap21_max": max(gap21),
        "p1e_lead": min(lead), "p2_width": min(width),
    }, margins


def main(argv=None):
    parser = argparse.ArgumentParser(description="timing of the phase generator from the phases_timing waveforms")
    parser.add_argument("table", help="wrdata file with " + ", ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, columns = read_columns(options.table, COLUMNS)
        figures, margins = timing(time, columns, options.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_ns = {value * 1e9:.3f}")
    for name, value in margins.items():
        print(f"race_{name}_ns = {value * 1e9:.3f}")
    print(f"race_ns = {min(margins.values()) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
