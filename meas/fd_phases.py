import argparse
import sys

from meas import phases
from meas.table import MeasureError, crossings, read_columns, value_at

PHASE = "xfd.xph."
GENERATOR = [name.replace(phases.PHASE, PHASE) for name in phases.COLUMNS]
COLUMNS = GENERATOR + ["v(chop)", "v(ch)", "v(chb)", "v(cmr)", "v(cmrb)"]

# an edge that the hold itself causes comes within this time of chop falling or rst rising
SETTLE = 20e-9


def intervals(time, values, level, high):
    """Spans of the run where the waveform is above level (high) or below it, in time order."""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    starts, ends = (rises, falls) if high else (falls, rises)
    found = []
    start = time[0] if (values[0] > level) == high else None
    for when, starting in sorted([(when, True) for when in starts] + [(when, False) for when in ends]):
        if starting and start is None:
            start = when
        elif not starting and start is not None:
            found.append((start, when))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


def intersect(first, second):
    found = []
    for start, end in first:
        for other_start, other_end in second:
            low, high = max(start, other_start), min(end, other_end)
            if low < high:
                found.append((low, high))
    return sorted(found)


def merge(spans):
    found = []
    for start, end in sorted(spans):
        if found and start <= found[-1][1]:
            found[-1] = (found[-1][0], max(found[-1][1], end))
        else:
            found.append((start, end))
    return found


def inside(when, spans):
    return any(start < when < end for start, end in spans)


def nearest(when, events):
    """Signed distance from the nearest event to when: positive if the event came first."""
    if not events:
        raise MeasureError("no reference edge in the run")
    return when - min(events, key=lambda event: abs(event - when))


def window(moves, after, before):
    """Least lead of each move on the nearest edge of after, and least margin to the nearest of before.

    A move on the wrong side of either reference edge reads negative, so that its row fails.
    """
    if not moves:
        raise MeasureError("nothing moves inside the window")
    return (min(nearest(when, after) for when in moves),
            min(-nearest(when, before) for when in moves))


def per_period(events, starts, spans):
    """Events counted between successive starts that lie in one span, one count a period."""
    counts = []
    for start, end in spans:
        inner = [when for when in starts if start < when < end]
        for first, second in zip(inner, inner[1:]):
            counts.append(sum(1 for when in events if first <= when < second))
    if len(counts) < 2:
        raise MeasureError(f"{len(counts)} whole periods to count in, where the bench needs at least 2")
    return min(counts), max(counts)


def both_edges(time, values, level):
    return sorted(crossings(time, values, level, rising=True) + crossings(time, values, level, rising=False))


def chopper(time, named, vdd):
    """Chopper clock and cmfb refresh figures, in seconds, counts and volts."""
    half = vdd / 2

    def rising(*names):
        return sorted(when for name in names for when in crossings(time, named[f"v({name})"], half, rising=True))

    def falling(*names):
        return sorted(when for name in names for when in crossings(time, named[f"v({name})"], half, rising=False))

    p1_rises = rising("p1")
    p1_falls = falling("p1")
    first_rises = rising("p1", "p1e")
    second_rises = rising("p2", "p2p", "p2n")
    second_falls = falling("p2", "p2p", "p2n")

    # running: chop high and rst low; held: the rest of the run
    running = intervals(time, named["v(rst)"], half, high=False)
    chopping = intersect(intervals(time, named["v(chop)"], half, high=True), running)
    held = merge(intervals(time, named["v(chop)"], half, high=False) + intervals(time, named["v(rst)"], half, high=True))
    chop_low = intersect(intervals(time, named["v(chop)"], half, high=False), running)
    if not chopping:
        raise MeasureError("chop is never high while the generator runs")
    if not any(inside(when, chop_low) for when in p1_falls):
        raise MeasureError("no p1 ends with chop low, so the hold is not seen")

    # ch and chb edges inside the gap after p1
    ch_edges = both_edges(time, named["v(ch)"], half)
    chb_edges = both_edges(time, named["v(chb)"], half)
    moves = [when for when in ch_edges + chb_edges if inside(when, chopping)]
    lead, margin = window(moves, p1_falls, second_rises)
    low, high = per_period(ch_edges, p1_rises, chopping)

    # voltage where ch and chb cross at each edge
    difference = [ch - chb for ch, chb in zip(named["v(ch)"], named["v(chb)"])]
    levels = [value_at(time, named["v(ch)"], when) for when in both_edges(time, difference, 0.0)
              if inside(when, chopping)]
    if not levels:
        raise MeasureError("ch and chb never cross while chopping")

    # held: no edge after the hold settles, ch high and chb low
    faults = 0
    for start, end in held:
        start += SETTLE
        if start >= end:
            continue
        faults += sum(1 for when in ch_edges + chb_edges if start < when < end)
        if value_at(time, named["v(ch)"], start) < half or value_at(time, named["v(chb)"], start) > half:
            faults += 1

    # refresh pulse inside the gap before p1
    refresh = [when for when in both_edges(time, named["v(cmr)"], half) + both_edges(time, named["v(cmrb)"], half)
               if inside(when, running)]
    after, before = window(refresh, second_falls, first_rises)
    pulses_low, pulses_high = per_period(rising("cmr"), p1_rises, running)

    return {
        "ch_lead": lead, "ch_margin": margin, "ch_toggles_min": low, "ch_toggles_max": high,
        "ch_hold_faults": faults, "ch_cross_min": min(levels), "ch_cross_max": max(levels),
        "cmr_gap": min(after, before), "cmr_after_p2": after, "cmr_before_p1": before, "cmr_pulses_min": pulses_low, "cmr_pulses_max": pulses_high,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="timing of the differential phase generator from the fd_phases waveforms")
    parser.add_argument("table", help="wrdata file with " + ", ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        time, columns = read_columns(options.table, COLUMNS)
        figures, margins = phases.timing(time, columns[:len(GENERATOR)], options.vdd)
        chopping = chopper(time, dict(zip(COLUMNS, columns)), options.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_ns = {value * 1e9:.3f}")
    for name, value in margins.items():
        print(f"race_{name}_ns = {value * 1e9:.3f}")
    print(f"race_ns = {min(margins.values()) * 1e9:.3f}")
    for name in ("ch_lead", "ch_margin", "cmr_gap", "cmr_after_p2", "cmr_before_p1"):
        print(f"{name}_ns = {chopping[name] * 1e9:.3f}")
    for name in ("ch_toggles_min", "ch_toggles_max", "ch_hold_faults", "cmr_pulses_min", "cmr_pulses_max"):
        print(f"{name} = {chopping[name]}")
    for name in ("ch_cross_min", "ch_cross_max"):
        print(f"{name}_v = {chopping[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
