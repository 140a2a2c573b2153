import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHOW = ("ids", "vgs", "vds", "vdss", "gm")


class MarginError(Exception):
    pass


def subckts(text):
    """Cards of every subcircuit of a netlist by its name, as lists of words."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def devices(netlists, instances):
    """ngspice's names of every MOS under the top instances, which map an instance name to its subcircuit."""
    cells = {}
    for path in netlists:
        cells.update(subckts(records.read_text(path, MarginError)))
    names = []
    for instance, cell in instances.items():
        if cell not in cells:
            raise MarginError(f"subcircuit {cell} of {instance} is in none of {', '.join(map(str, netlists))}")
        for words in cells[cell]:
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in MOS:
                names.append((f"n.{instance}.{words[0]}.n{model}".lower(), words))
    if not names:
        raise MarginError("no MOS device found")
    return names


def parse(log, names):
    """vds, vdss and ids of each device from the log's show blocks, in the order shown."""
    text = records.read_text(log, MarginError)
    blocks = re.split(r"^\s*device\s+", text, flags=re.M)[1:]
    if len(blocks) != len(names):
        raise MarginError(f"{log}: {len(blocks)} device blocks for {len(names)} devices")
    found = {}
    for (name, _), block in zip(names, blocks):
        head = block.split()[0]
        if not name.startswith(head):
            raise MarginError(f"{log}: block {head} where {name} was shown")
        values = {}
        for key in SHOW:
            match = re.search(rf"^\s*{key}\s+(\S+)\s*$", block, re.M)
            if match is None:
                raise MarginError(f"{log}: no {key} of {name}")
            try:
                values[key] = float(match.group(1))
            except ValueError:
                raise MarginError(f"{log}: {key} of {name} is {match.group(1)!r}") from None
        found[name] = values
    return found


def margins(values):
    """vds less vdsat of each device, for either polarity."""
    return {name: abs(entry["vds"]) - abs(entry["vdss"]) for name, entry in values.items()}


def role(name, words, switches):
    """'dummy' for a card whose drain and source are one net, 'switch' for a card whose ngspice name
    matches the pattern `switches` (devices that work in triode or are clocked), else 'bias'."""
    if words[1] == words[3]:
        return "dummy"
    if switches and re.search(switches, name):
        return "switch"
    return "bias"


def least(found, roles):
    """The biased device with the least margin, from margins and roles of the same names."""
    biased = {name: value for name, value in found.items() if roles[name] == "bias"}
    if not biased:
        raise MarginError("no biased device: every device is a dummy or a switch")
    name = min(biased, key=biased.get)
    return name, biased[name]


def peak_time(record, start):
    """The time after `start` at which |vif| is largest, from a wrdata record of time and vif."""
    lines = records.read_lines(record, MarginError)
    try:
        data = np.array([[float(word) for word in line.split()] for _, line in lines[1:]])
    except ValueError:
        raise MarginError(f"{record}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise MarginError(f"{record}: not a record of time and vif")
    after = data[data[:, 0] >= start]
    if not len(after):
        raise MarginError(f"{record}: nothing after {start:g} s")
    return float(after[np.argmax(np.abs(after[:, 1])), 0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="margin.py", description="drain-source margin of every MOS at the largest IF swing")
    parser.add_argument("--deck", required=True, help="the deck, which must end with a line '* show' where the lines go")
    parser.add_argument("--netlist", action="append", required=True)
    parser.add_argument("--instance", action="append", required=True, metavar="NAME=SUBCKT")
    parser.add_argument("--start", type=float, required=True, help="time after which the swing is searched, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the first run, s")
    parser.add_argument("--step", type=float, required=True)
    parser.add_argument("--op", action="store_true", help="the operating point without the LO and RF, in place of the swing")
    parser.add_argument("--switches", default="", help="regular expression of the ngspice names of switches and clocked "
                        "devices, which are printed but left out of the least margin")
    args = parser.parse_args(argv)
    try:
        instances = dict(item.split("=", 1) for item in args.instance)
        names = devices(args.netlist, instances)
        roles = {name: role(name, words, args.switches) for name, words in names}
        deck = records.read_text(args.deck, MarginError)
        if "* show\n" not in deck:
            raise MarginError(f"{args.deck}: no '* show' line")
        if args.op:
            shows = "".join(f"show {name} : {' '.join(SHOW)}\n" for name, _ in names)
            Path("op.sp").write_text(deck.replace("* show\n", f"op\n{shows}"))
            run("op.sp", "op.log")
            values = parse("op.log", names)
            print(f"{'device':48s} " + " ".join(f"{key:>11s}" for key in SHOW) + "  margin  role")
            for name, entry in values.items():
                print(f"{name:48s} " + " ".join(f"{entry[key]:11.4g}" for key in SHOW)
                      + f"  {abs(entry['vds']) - abs(entry['vdss']):.4f}  {roles[name]}")
            # no least margin here: at the study's code the bits that are off leave their devices without current
            return 0
        first = deck.replace("* show\n", f"tran {args.step} {args.stop}\nlinearize\nlet vif = v(ifp) - v(ifn)\nwrdata swing.txt vif\n")
        Path("swing.sp").write_text(first)
        run("swing.sp", "swing.log")
        peak = peak_time("swing.txt", args.start)
        shows = "".join(f"show {name} : {' '.join(SHOW)}\n" for name, _ in names)
        Path("margin.sp").write_text(deck.replace("* show\n", f"tran {args.step} {peak}\n{shows}"))
        run("margin.sp", "margin.log")
        found = margins(parse("margin.log", names))
        lowest = least(found, roles)
    except MarginError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"peak_time_s = {peak:.6e}")
    for name, value in found.items():
        print(f"margin_v {name} = {value:.4f} {roles[name]}")
    print(f"least_margin = {lowest[0]} {lowest[1]:.4f}")
    return 0


def run(deck, log):
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT).returncode
    text = Path(log).read_text()
    if status or re.search(r"^(Error|ERROR)", text, re.M):
        raise MarginError(f"{log}: ngspice failed (status {status})")


if __name__ == "__main__":
    sys.exit(main())
