import argparse
import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "harmonic"))
import ratio  # noqa: E402

KEYS = {
    "squarelaw_op": ("gm", "ids", "vgt", "vds", "vdss", "vsb", "itail"),
    "squarelaw_tran": ("flo", "ahalf", "phase", "vs_mean"),
    "squarelaw_static": ("flo", "vs_mean"),
}


class HandError(Exception):
    pass


def read_log(path):
    """The squarelaw_* lines that the deck echoes, as {group: {key: value}}."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise HandError(f"{path}: no such file") from None
    found = {}
    for group, keys in KEYS.items():
        found[group] = {}
        for key in keys:
            match = re.search(rf"^{group} {key} (\S+)$", text, re.M)
            if not match:
                raise HandError(f"{path}: no {group} {key} line")
            try:
                found[group][key] = float(match.group(1))
            except ValueError:
                raise HandError(f"{path}: {group} {key} {match.group(1)!r} is not a number") from None
    return found


def measure(path, f_lo):
    times, currents, numbers = ratio.read_record(path)
    return ratio.second_harmonic(path, times, currents, numbers, f_lo)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hand.py", description="the squaring pair's 2LO ratio against the square law")
    parser.add_argument("log")
    parser.add_argument("record", help="the record at the LO frequency")
    parser.add_argument("static", help="the quasi-static record")
    args = parser.parse_args(argv)
    try:
        log = read_log(args.log)
        op, tran, static = log["squarelaw_op"], log["squarelaw_tran"], log["squarelaw_static"]
        at_lo = measure(args.record, tran["flo"])
        at_static = measure(args.static, static["flo"])
    except (HandError, ratio.RatioError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1

    # square law with the sources at AC ground: i1 + i2 = 2 K Vov^2 + K A^2 / 4 + (K A^2 / 4) cos(2 w t)
    k = op["gm"] ** 2 / (4 * op["ids"])
    swing = 2 * tran["ahalf"]
    hand = 100 * k * swing ** 2 / 4 / op["itail"]
    print(f"K = gm^2 / (4 Id) = ({op['gm'] * 1e6:.3f} uS)^2 / (4 x {op['ids'] * 1e6:.3f} uA) "
          f"= {k * 1e3:.5f} mA/V2")
    print(f"overdrive: vgt {op['vgt']:.4f} V, 2 Id / gm {2 * op['ids'] / op['gm']:.4f} V, "
          f"vds {op['vds']:.4f} V against vdsat {op['vdss']:.4f} V, vsb {op['vsb']:.4f} V")
    print(f"drive: A = {swing * 1e3:.1f} mV, A/2 over vgt {tran['ahalf'] / op['vgt']:.3f}, tail {op['itail'] * 1e6:.1f} uA")
    print(f"squarelaw_hand_pct = {hand:.4f}")

    # the drive's square has its 2LO term at twice the cosine phase of the gate drive
    reference = 2 * math.radians(tran["phase"] - 90)
    for name, (dc, amplitude), f_lo, level in (
        ("squarelaw_bench_pct", at_lo, tran["flo"], tran["vs_mean"]),
        ("squarelaw_static_pct", at_static, static["flo"], static["vs_mean"]),
    ):
        turned = amplitude * cmath.exp(-1j * reference)
        figure = 100 * abs(amplitude) / dc
        print(f"{name} = {figure:.4f} at {f_lo / 1e6:g} MHz, bench / hand {figure / hand:.4f}")
        print(f"  mean {dc * 1e6:.4f} uA, 2LO {abs(amplitude) * 1e6:.4f} uA "
              f"at {math.degrees(cmath.phase(turned)):.2f} deg to the drive's square")
        print(f"  in phase {100 * turned.real / dc:.4f} %, in quadrature {100 * turned.imag / dc:.4f} %, "
              f"S at {level:.4f} V against {op['vsb']:.4f} V without LO")
    return 0


if __name__ == "__main__":
    sys.exit(main())
