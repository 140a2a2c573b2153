import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

SPACING_DB = 10.0
# the levels are printed to 0.01 dB, so two of them give the spacing to 0.02 dB
SPACING_TOLERANCE_DB = 0.05
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3


class SlopeError(Exception):
    pass


def levels(path, mode):
    """(input power per tone, gain, IIP3) of one conversion run's figures in one gain mode."""
    text = records.read_text(path, SlopeError)
    return tuple(records.figure(path, text, f"{name}_{mode}_{unit}", SlopeError)
                 for name, unit in (("pin", "dbm"), ("gain", "db"), ("iip3", "dbm")))


def slopes(first, second):
    """IM3 slope, fundamental slope and the intercept of the two fitted lines, from two runs' (pin, gain, iip3).
    The IM3 output lies 2 (IIP3 - Pin) below the fundamental, so it moves by 3 dPin + dGain - 2 dIIP3."""
    (pin_low, gain_low, iip3_low), (pin_high, gain_high, iip3_high) = sorted((first, second))
    spacing = pin_high - pin_low
    if abs(spacing - SPACING_DB) > SPACING_TOLERANCE_DB:
        raise SlopeError(f"the levels {pin_low:.2f} and {pin_high:.2f} dBm lie {spacing:.2f} dB apart, "
                         f"not {SPACING_DB:g} dB")
    fundamental = 1 + (gain_high - gain_low) / spacing
    im3 = SLOPE + ((gain_high - gain_low) - 2 * (iip3_high - iip3_low)) / spacing

    # the distance between the two lines, 2 (IIP3 - Pin) at each level, reaches zero at the intercept
    distance_low, distance_high = 2 * (iip3_low - pin_low), 2 * (iip3_high - pin_high)
    if distance_high >= distance_low:
        raise SlopeError(f"the IM3 product does not grow faster than the tone ({im3:.2f} against "
                         f"{fundamental:.2f} dB per dB), so the lines do not meet")
    intercept = pin_low + distance_low * spacing / (distance_low - distance_high)
    return im3, fundamental, intercept


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="slope.py", description="IM3 slope and two-level IIP3 from two conversion runs 10 dB apart in input")
    parser.add_argument("--mode", default="high", help="the gain mode whose figures are compared (default high)")
    parser.add_argument("figures", nargs=2, metavar="FIGURES", help="a run's conversion figures, NAME = VALUE lines")
    args = parser.parse_args(argv)

    try:
        runs = [levels(Path(path), args.mode) for path in args.figures]
        im3, fundamental, intercept = slopes(*runs)
    except SlopeError as error:
        print(f"slope: {error}", file=sys.stderr)
        return 1
    for side, (pin, _, iip3) in zip(("lower", "upper"), sorted(runs)):
        print(f"pin_{side}_dbm = {pin:.2f}")
        print(f"iip3_{side}_dbm = {iip3:.2f}")
    print(f"iip3_two_level_dbm = {intercept:.2f}")
    print(f"fundamental_slope = {fundamental:.3f}")
    print(f"im3_slope = {im3:.3f}")
    if abs(im3 - SLOPE) > SLOPE_TOLERANCE:
        print(f"slope: the IM3 product rises {im3:.3f} dB per dB, outside {SLOPE:g} +/- {SLOPE_TOLERANCE:g}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
