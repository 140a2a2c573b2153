import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# the areas and perimeters of each diffusion side, which travel with its net when drain and source are exchanged
DRAIN = ("ad", "pd")
SOURCE = ("as", "ps")


class ReduceError(Exception):
    pass


class Line:
    """One logical line: its physical lines as read, and the number of the first."""

    def __init__(self, number, text):
        self.number = number
        self.physical = [text]

    def join(self, text):
        self.physical.append(text)

    @property
    def words(self):
        return " ".join(part.lstrip()[1:] if index else part for index, part in enumerate(self.physical)).split()


def logical_lines(path, text):
    lines = []
    joinable = False
    for number, physical in enumerate(text.splitlines(), start=1):
        stripped = physical.strip()
        if stripped.startswith("+"):
            if not joinable:
                raise ReduceError(f"{path} line {number}: {stripped!r} continues no line (it follows the start "
                                  f"of the file, a comment or a blank line)")
            lines[-1].join(physical)
            continue
        lines.append(Line(number, physical))
        joinable = bool(stripped) and not stripped.startswith("*")
    return lines


class Mos:
    """A kit MOS instance card: name, nodes (d g s b), model and its parameters in written order."""

    def __init__(self, path, line, words, model_index):
        self.line = line
        nodes = words[1:model_index]
        self.model = words[model_index]
        if len(nodes) != 4:
            raise ReduceError(f"{path} line {line.number}: {self.model} takes 4 nodes (d g s b), "
                              f"{len(nodes)} are given")
        self.drain, self.gate, self.source, self.bulk = nodes
        self.parameters = {}
        for word in words[model_index + 1:]:
            name, separator, value = word.partition("=")
            if not separator or not name or not value or "=" in value or not balanced(value):
                raise ReduceError(f"{path} line {line.number}: {word!r} is not a parameter NAME=VALUE")
            key = name.lower()
            if key in self.parameters:
                raise ReduceError(f"{path} line {line.number}: {name} is given twice")
            self.parameters[key] = value
        if "m" in self.parameters:
            raise ReduceError(f"{path} line {line.number}: the instance already carries m={self.parameters['m']}")

    def dummy(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def key(self, scope):
        """Equal for instances that are one device in parallel: drain and source may be exchanged only
        together with their areas and perimeters."""
        side = lambda net, names: (net,) + tuple(self.parameters.get(name) for name in names)  # noqa: E731
        sides = tuple(sorted([side(self.drain, DRAIN), side(self.source, SOURCE)], key=repr))
        rest = tuple(sorted((name, value) for name, value in self.parameters.items() if name not in DRAIN + SOURCE))
        return scope, self.model.lower(), self.gate, self.bulk, sides, rest


def balanced(value):
    return value.count("{") == value.count("}") and value.count("(") == value.count(")") \
        and value.count("'") % 2 == 0 and value.count('"') % 2 == 0


def parse(path, line):
    """A Mos for a kit MOS instance, None for any other line that passes unchanged."""
    words = line.words
    if not words or words[0].startswith("*") or words[0].startswith("."):
        return None
    first = words[0][0]
    if not first.isalpha():
        raise ReduceError(f"{path} line {line.number}: {line.physical[0].strip()!r} is neither an element, "
                          f"a dot command nor a comment")
    if first not in "xX":
        return None
    model_index = next((index for index, word in enumerate(words) if index and word.lower() in KIT_MOS), None)
    if model_index is None:
        return None
    if any("=" in word for word in words[1:model_index]):
        raise ReduceError(f"{path} line {line.number}: a parameter stands before the model {words[model_index]}")
    return Mos(path, line, words, model_index)


def gate_nets(value):
    """The net names of a --split-gates value, NET[,NET]."""
    nets = value.split(",")
    if any(not net or any(character.isspace() for character in net) for net in nets):
        raise ReduceError(f"--split-gates: {value!r} is not a list of net names NET[,NET]")
    repeated = sorted({net for net in nets if nets.count(net) > 1})
    if repeated:
        raise ReduceError(f"--split-gates: {', '.join(repeated)} named twice")
    return nets


def card_count(value):
    """The k of a --cards value, a whole number of at least 1."""
    if not re.fullmatch(r"[-+]?[0-9]+", value):
        raise ReduceError(f"--cards: {value!r} is not a whole number")
    cards = int(value)
    if cards < 1:
        raise ReduceError(f"--cards: {cards} is below 1")
    return cards


def split_request(gates, cards):
    """gates and cards as reduce() takes them, checked; gates a list of net names, cards a whole number."""
    if not isinstance(gates, (list, tuple)) or not all(isinstance(net, str) for net in gates):
        raise ReduceError(f"gates: {gates!r} is not a list of net names")
    for net in gates:
        if not net or any(character.isspace() or character == "," for character in net):
            raise ReduceError(f"gates: {net!r} is not a net name")
    repeated = sorted({net for net in gates if list(gates).count(net) > 1})
    if repeated:
        raise ReduceError(f"gates: {', '.join(repeated)} named twice")
    if isinstance(cards, bool) or not isinstance(cards, int):
        raise ReduceError(f"cards: {cards!r} is not a whole number")
    if cards < 1:
        raise ReduceError(f"cards: {cards} is below 1")
    if cards > 1 and not gates:
        raise ReduceError(f"cards: {cards} cards need at least one gate net")
    return list(gates), cards


def reduce(path, text, gates=(), cards=1):
    """The reduced netlist's text and a count of what was done. Every merged group whose gate is on a net of
    gates is written as cards instance cards of equal m."""
    gates, cards = split_request(gates, cards)
    lines = logical_lines(path, text)
    if not any(line.physical[0].strip() for line in lines):
        raise ReduceError(f"{path}: empty")

    scopes = []
    opened = 0
    groups = {}
    entries = []
    names = set()
    counts = {"instances": 0, "dummies": 0, "merged": 0, "groups": 0, "split": 0, "gates": gates, "cards": cards}
    for line in lines:
        words = line.words
        command = words[0].lower() if words else ""
        if command == ".subckt":
            opened += 1
            scopes.append(opened)
        elif command == ".ends":
            if not scopes:
                raise ReduceError(f"{path} line {line.number}: .ends with no .subckt open")
            scopes.pop()
        if words and words[0][0].isalpha():
            names.add((scopes[-1] if scopes else 0, words[0].lower()))
        mos = parse(path, line)
        if mos is None:
            entries.append(line)
            continue
        counts["instances"] += 1
        if mos.dummy():
            counts["dummies"] += 1
            continue
        mos.scope = scopes[-1] if scopes else 0
        key = mos.key(mos.scope)
        if key in groups:
            groups[key].append(mos)
        else:
            groups[key] = [mos]
            entries.append(groups[key])
    if scopes:
        raise ReduceError(f"{path}: a .subckt is not closed by .ends")

    out = []
    split = set()
    for entry in entries:
        if isinstance(entry, Line):
            out += entry.physical
            continue
        first = entry[0]
        physical = list(first.line.physical)
        if len(entry) == 1:
            out += physical
            continue
        counts["merged"] += len(entry)
        counts["groups"] += 1
        if first.gate not in gates:
            physical[-1] = physical[-1].rstrip() + f" m={len(entry)}"
            out += physical
            continue
        if len(entry) % cards:
            raise ReduceError(f"{path} line {first.line.number}: the merged group of {len(entry)} instances on "
                              f"gate net {first.gate} does not divide into {cards} cards")
        split.add(first.gate)
        counts["split"] += 1
        out += cards_of(path, first, len(entry) // cards, cards, names)
    unused = [net for net in gates if net not in split]
    if unused:
        raise ReduceError(f"{path}: no merged group has its gate on {', '.join(unused)}")
    return "\n".join(out) + "\n", counts


def cards_of(path, first, m, cards, names):
    """The physical lines of cards copies of the first member's card, each with m; with more than one card
    they are named NAME_1 to NAME_k."""
    lines = []
    name = first.line.words[0]
    for index in range(1, cards + 1):
        physical = list(first.line.physical)
        physical[-1] = physical[-1].rstrip() + f" m={m}"
        if cards > 1:
            renamed = f"{name}_{index}"
            # ngspice does not tell upper from lower case in element names
            if (first.scope, renamed.lower()) in names:
                raise ReduceError(f"{path} line {first.line.number}: the card {renamed} for the group of {name} "
                                  f"takes a name that is already used")
            names.add((first.scope, renamed.lower()))
            physical[0] = physical[0].replace(name, renamed, 1)
        lines += physical
    return lines


def write(source, target, gates=(), cards=1):
    """Reduces the netlist at source into target; returns the counts. gates and cards as for reduce()."""
    source, target = Path(source), Path(target)
    split_request(gates, cards)
    if target.exists() and source.exists() and target.samefile(source):
        raise ReduceError(f"{target}: the reduced copy would overwrite its netlist")
    reduced, counts = reduce(source, records.read_text(source, ReduceError), gates, cards)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(reduced)
    os.replace(partial, target)
    return counts


def summary(source, counts):
    text = (f"{source}: {counts['instances']} kit MOS instances, {counts['dummies']} dummies dropped, "
            f"{counts['merged']} in {counts['groups']} merged groups")
    if counts["gates"]:
        cards = f"{counts['cards']} card{'s' if counts['cards'] > 1 else ''}"
        text += f", {counts['split']} of them on {', '.join(counts['gates'])} written as {cards} each"
    return text


def split_options(split_gates, cards):
    """gates and cards for reduce() from the texts of --split-gates and --cards, which go together."""
    if split_gates is None and cards is None:
        return [], 1
    if split_gates is None:
        raise ReduceError("--cards needs --split-gates")
    if cards is None:
        raise ReduceError("--split-gates needs --cards")
    return gate_nets(split_gates), card_count(cards)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="reduce.py",
        description="writes a copy of a flat netlist in which each group of parallel kit MOS instances is one "
                    "instance with m, and each MOS whose four terminals share one net is dropped")
    parser.add_argument("netlist", help="the extracted netlist")
    parser.add_argument("out", help="the reduced copy")
    parser.add_argument("--split-gates", metavar="NET[,NET]",
                        help="gate nets whose merged groups are written as --cards instance cards of equal m, "
                             "so that a mismatch run draws each card's length and width apart")
    parser.add_argument("--cards", metavar="K", help="the number of cards for each group of --split-gates")
    args = parser.parse_args(argv)

    try:
        gates, cards = split_options(args.split_gates, args.cards)
        counts = write(args.netlist, args.out, gates, cards)
    except (ReduceError, OSError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(f"reduce: {summary(args.netlist, counts)}, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
