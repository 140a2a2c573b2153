import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402
import reduce  # noqa: E402

DEVICE = "cap_cmim"


class BypassError(Exception):
    pass


def dropped(path, text, net, ground):
    """The netlist without every cap_cmim card between `net` and `ground`, and the count of cards dropped."""
    try:
        lines = reduce.logical_lines(path, text)
    except reduce.ReduceError as error:
        raise BypassError(str(error)) from None
    kept, count = [], 0
    for line in lines:
        words = line.words
        if len(words) >= 4 and words[0][0] in "Xx" and DEVICE in words[3:]:
            nodes = words[1:words.index(DEVICE, 3)]
            if len(nodes) != 2:
                raise BypassError(f"{path} line {line.number}: {DEVICE} takes 2 nodes, {len(nodes)} are given")
            if sorted(nodes) == sorted((net, ground)):
                count += 1
                continue
        kept += line.physical
    if count == 0:
        raise BypassError(f"{path}: no {DEVICE} card between {net} and {ground}")
    return "\n".join(kept) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="drop_bypass.py", description="a copy of a netlist without the bypass capacitor's cap_cmim cards")
    parser.add_argument("source", help="the netlist")
    parser.add_argument("target", help="the copy to write")
    parser.add_argument("--net", default="harmonic_gen_S", help="the bypassed net (default harmonic_gen_S)")
    parser.add_argument("--ground", default="VSS", help="the net on the other plate (default VSS)")
    args = parser.parse_args(argv)

    source, target = Path(args.source), Path(args.target)
    try:
        if target.resolve() == source.resolve():
            raise BypassError(f"{target}: the copy would overwrite its source")
        text, count = dropped(source, records.read_text(source, BypassError), args.net, args.ground)
    except BypassError as error:
        print(f"drop_bypass: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"drop_bypass: {count} {DEVICE} cards between {args.net} and {args.ground} dropped from {source}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
