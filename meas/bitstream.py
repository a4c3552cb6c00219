import argparse
import sys

from meas.table import MeasureError, crossings, read_columns, value_at

FIRST_BIT = 33
BIT_COUNT = 128
HOLD = 100e-9


def triangular_weights(count):
    return [min(index, count + 1 - index) for index in range(1, count + 1)]


def weighted_mean(bits, first=FIRST_BIT, count=BIT_COUNT):
    """Triangular-weighted mean of bits first to first + count - 1, counting the first bit as 1."""
    if len(bits) < first - 1 + count:
        raise MeasureError(f"{len(bits)} bits, but bits {first} to {first + count - 1} are needed")
    chosen = bits[first - 1:first - 1 + count]
    if any(bit not in (0, 1) for bit in chosen):
        raise MeasureError("bits must be 0 or 1")
    weights = triangular_weights(count)
    return sum(weight * bit for weight, bit in zip(weights, chosen)) / sum(weights)


def read_bits(path, vdd, release="v(xdut.rstb)", level="v(vin_s)"):
    """bs read at each falling edge of clk after the reset is released, as 0 or 1, with the input level."""
    time, (clock, stream, source, reset) = read_columns(path, ["v(clk)", "v(bs)", level, release])
    released = crossings(time, reset, vdd / 2, rising=True)
    if not released:
        raise MeasureError(f"{release} never rises, so the modulator never left its reset")
    returned = crossings(time, reset, vdd / 2, rising=False)
    returned = [when for when in returned if when > released[0]]
    if returned:
        raise MeasureError(f"{release} falls again at {returned[0] * 1e6:.3f} us, so the wake sequence was lost "
                           "and the run does not measure the modulator")
    edges = [edge for edge in crossings(time, clock, vdd / 2, rising=False) if edge > released[0]]
    bits = []
    for edge in edges:
        level = value_at(time, stream, edge)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"bs is {level:.3f} V at the clk edge at {edge * 1e6:.3f} us, neither low nor high")
        # the comparator holds its decision through p2, so a bit that flips as p1 falls was lost by
        # the latch, in the circuit or in the solver, and the run does not measure the modulator
        if edge + HOLD <= time[-1] and (value_at(time, stream, edge + HOLD) > vdd / 2) != (level > vdd / 2):
            raise MeasureError(f"bs changes within {HOLD * 1e9:.0f} ns after the clk edge at {edge * 1e6:.3f} us, "
                               "where the comparator must hold its decision, so the run does not measure the "
                               "modulator")
        bits.append(int(level > vdd / 2))
    return bits, value_at(time, source, edges[-1]) if edges else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="weighted mean of a modulator bitstream")
    parser.add_argument("table", help="wrdata file with v(clk), v(bs), v(vin_s) and the reset release")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--release", default="v(xdut.rstb)", help="column that rises when the reset is released")
    parser.add_argument("--vrefn", type=float, default=0.4)
    parser.add_argument("--span", type=float, default=1.0)
    options = parser.parse_args(argv)
    try:
        bits, vin = read_bits(options.table, options.vdd, options.release)
        mean = weighted_mean(bits)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bits = {len(bits)}")
    print(f"vin_v = {vin:.6f}")
    print(f"mean = {mean:.6f}")
    print(f"err = {abs(mean - (vin - options.vrefn) / options.span):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
