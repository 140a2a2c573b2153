import argparse
import os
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


def reduce(path, text):
    """The reduced netlist's text and a count of what was done."""
    lines = logical_lines(path, text)
    if not any(line.physical[0].strip() for line in lines):
        raise ReduceError(f"{path}: empty")

    scopes = []
    opened = 0
    groups = {}
    entries = []
    counts = {"instances": 0, "dummies": 0, "merged": 0, "groups": 0}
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
        mos = parse(path, line)
        if mos is None:
            entries.append(line)
            continue
        counts["instances"] += 1
        if mos.dummy():
            counts["dummies"] += 1
            continue
        key = mos.key(scopes[-1] if scopes else 0)
        if key in groups:
            groups[key].append(mos)
        else:
            groups[key] = [mos]
            entries.append(groups[key])
    if scopes:
        raise ReduceError(f"{path}: a .subckt is not closed by .ends")

    out = []
    for entry in entries:
        if isinstance(entry, Line):
            out += entry.physical
            continue
        physical = list(entry[0].line.physical)
        if len(entry) > 1:
            physical[-1] = physical[-1].rstrip() + f" m={len(entry)}"
            counts["merged"] += len(entry)
            counts["groups"] += 1
        out += physical
    return "\n".join(out) + "\n", counts


def write(source, target):
    """Reduces the netlist at source into target; returns the counts."""
    source, target = Path(source), Path(target)
    if target.exists() and source.exists() and target.samefile(source):
        raise ReduceError(f"{target}: the reduced copy would overwrite its netlist")
    reduced, counts = reduce(source, records.read_text(source, ReduceError))
    partial = target.with_name(target.name + ".partial")
    partial.write_text(reduced)
    os.replace(partial, target)
    return counts


def summary(source, counts):
    return (f"{source}: {counts['instances']} kit MOS instances, {counts['dummies']} dummies dropped, "
            f"{counts['merged']} in {counts['groups']} merged groups")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="reduce.py",
        description="writes a copy of a flat netlist in which each group of parallel kit MOS instances is one "
                    "instance with m, and each MOS whose four terminals share one net is dropped")
    parser.add_argument("netlist", help="the extracted netlist")
    parser.add_argument("out", help="the reduced copy")
    args = parser.parse_args(argv)

    try:
        counts = write(args.netlist, args.out)
    except (ReduceError, OSError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(f"reduce: {summary(args.netlist, counts)}, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
