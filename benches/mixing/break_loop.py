import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402


class BreakError(Exception):
    pass


def broken(text, path, card, node, old, new):
    """The netlist with node `node` (1 for the first) of `card` moved from net `old` to `new`, and before the
    end of that card's subcircuit an inductor that carries the DC from `old` to `new` and a capacitor that
    brings the AC source vbreak_loop onto `new`, so that the loop gain is -v(old) / v(new)."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == card.lower()]
    if len(found) != 1:
        raise BreakError(f"{path}: {len(found)} cards named {card}, not one")
    number = found[0]
    if number + 1 < len(lines) and lines[number + 1].startswith("+"):
        raise BreakError(f"{path} line {number + 2}: card {card} goes on over a continuation line")
    words = lines[number].split()
    nodes = [index for index, word in enumerate(words[1:], start=1) if "=" not in word][:-1]
    if not 1 <= node <= len(nodes):
        raise BreakError(f"{path} line {number + 1}: card {card} has {len(nodes)} nodes, no node {node}")
    if words[nodes[node - 1]] != old:
        raise BreakError(f"{path} line {number + 1}: node {node} of {card} is {words[nodes[node - 1]]}, not {old}")
    if any(new in line.split() for line in lines):
        raise BreakError(f"{path}: net {new} is already used")
    words[nodes[node - 1]] = new
    lines[number] = " ".join(words)

    ends = next((index for index in range(number + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    starts = [index for index in range(number) if lines[index].lower().startswith(".subckt")]
    if ends is None or not starts or any(lines[index].lower().startswith(".ends") for index in range(starts[-1], number)):
        raise BreakError(f"{path} line {number + 1}: card {card} is not inside a subcircuit")
    lines[ends:ends] = [f"lbreak_loop {old} {new} 1g", f"cbreak_loop {new} break_ac 1", "vbreak_loop break_ac 0 dc 0 ac 1"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="break_loop.py", description="breaks a loop at one node of one card of a netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--card", required=True)
    parser.add_argument("--node", type=int, required=True, help="the node's place on the card, 1 for the first")
    parser.add_argument("--old", required=True, help="the net that the node is on")
    parser.add_argument("--new", required=True, help="the net that the node is moved to")
    args = parser.parse_args(argv)
    try:
        if Path(args.output).resolve() == Path(args.netlist).resolve():
            raise BreakError(f"{args.output}: the output would overwrite the netlist")
        text = broken(records.read_text(args.netlist, BreakError), args.netlist, args.card, args.node, args.old, args.new)
    except BreakError as error:
        print(f"break_loop: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
