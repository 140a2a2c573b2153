import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402
import reduce  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOG = "run.log"
DECK = "bench.sp"
REDUCED = "reduced.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice goes on after each of these and still exits with 0
TROUBLE = [
    (re.compile(r"^\s*(Error|ERROR|PPerror)\b"), "an error"),
    (re.compile(r"Cannot open shared library"), "a library that did not load"),
    (re.compile(r"failed to load simulation binary"), "a d_cosim model without its library"),
    (re.compile(r"^\s*meas\b.*\bfailed!"), "a failed measure"),
    (re.compile(r"is not available or has zero length"), "a missing vector"),
    (re.compile(r"[Tt]imestep too small|simulation\(s\) aborted"), "an aborted analysis"),
    (re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*([-+]?(nan|inf)\w*)?\s*$", re.I), "a figure with no finite value"),
]


class BenchError(Exception):
    pass


def setting(value, variable):
    value = value or os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set and no option gives it")
    return value


def write_deck(deck, header, netlist, folder):
    """The bench's own deck with the header and the netlist included after its title line."""
    lines = records.read_text(deck, BenchError).splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{deck}: no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    text = f"{lines[0]}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}\n"
    (folder / DECK).write_text(text)


def trouble(log):
    """The first line of the log that voids the run, as a message, or None."""
    for number, line in enumerate(log.splitlines(), start=1):
        for pattern, what in TROUBLE:
            if pattern.search(line):
                return f"line {number}, {what}: {line.strip()}"
    return None


def figures(text):
    return [f"{match.group(1)} = {match.group(2)}" for match in map(FIGURE.match, text.splitlines()) if match]


def run(args):
    if args.unreduced and (args.split_gates is not None or args.cards is not None):
        raise BenchError("--split-gates and --cards act in the reduction, which --unreduced leaves out")
    try:
        gates, cards = reduce.split_options(args.split_gates, args.cards)
    except reduce.ReduceError as error:
        raise BenchError(str(error)) from None
    header = Path(setting(args.header, "SIGNOFF_HEADER"))
    netlist = Path(setting(args.netlist, "SIGNOFF_NETLIST"))
    folder = Path(setting(args.dir, "SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    for path, what in ((header, "header"), (args.deck, "deck")):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such {what}")

    if args.unreduced:
        simulated = netlist
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no such netlist")
    else:
        simulated = folder / REDUCED
        try:
            counts = reduce.write(netlist, simulated, gates, cards)
        except reduce.ReduceError as error:
            raise BenchError(f"reduction: {error}") from None
        print(f"reduced {reduce.summary(netlist, counts)}", file=sys.stderr)
    write_deck(args.deck, header, simulated, folder)

    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"{spiceinit}: no such file (is PDK_ROOT set?)")
    shutil.copy(spiceinit, folder / ".spiceinit")
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    for name in args.output:
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder))
    with open(folder / LOG, "w") as log:
        status = subprocess.run([program, "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment).returncode
    text = (folder / LOG).read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited with {status} ({folder / LOG})")
    found = trouble(text)
    if found:
        raise BenchError(f"{folder / LOG} {found}")
    for name in args.output:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"{path}: {'empty' if path.is_file() else 'not written'}")

    printed = figures(text)
    if args.post:
        post = subprocess.run(shlex.split(args.post), cwd=ROOT, capture_output=True, text=True, env=environment)
        sys.stderr.write(post.stderr)
        if post.returncode != 0:
            raise BenchError(f"the post script exited with {post.returncode}: {args.post}")
        unread = [line for line in post.stdout.splitlines() if line.strip() and not FIGURE.match(line)]
        if unread:
            raise BenchError(f"the post script printed {unread[0]!r}, which is not NAME = NUMBER")
        printed += figures(post.stdout)
    if not printed:
        raise BenchError("no figure was printed")
    return printed


def timed(arguments, folder, wanted):
    """This script run as a child with the given arguments, its standard error in folder/command.log: the figures
    that it printed, by name, and its CPU seconds (user and system). A run that fails, or that leaves out a wanted
    figure, raises BenchError naming the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "command.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), *arguments], cwd=ROOT,
                                   stdout=subprocess.PIPE, stderr=log, stdin=subprocess.DEVNULL, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"the bench failed ({log_path})")
    found = {match.group(1): match.group(2) for match in map(FIGURE.match, output.splitlines()) if match}
    missing = [figure for figure in wanted if figure not in found]
    if missing:
        raise BenchError(f"{', '.join(missing)} not printed ({log_path})")
    return found, usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="command.py",
        description="runs a bench deck on a reduced copy of a netlist with ngspice and prints its figures")
    parser.add_argument("--deck", required=True, help="the bench deck; its title line comes first")
    parser.add_argument("--post", help="a post script's command line, run in the project's root")
    parser.add_argument("--output", action="append", default=[], metavar="FILE",
                        help="a file that the deck must write in the run folder (may be repeated)")
    parser.add_argument("--header", help="models, temperature and parameters (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells' netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--unreduced", action="store_true", help="simulate the netlist as it is")
    parser.add_argument("--split-gates", metavar="NET[,NET]",
                        help="gate nets whose merged groups the reduction writes as --cards cards of equal m")
    parser.add_argument("--cards", metavar="K", help="the number of cards for each group of --split-gates")
    args = parser.parse_args(argv)

    try:
        printed = run(args)
    except (BenchError, OSError) as error:
        print(f"command: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
