import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
DECK = HERE / "conversion.sp"
F_LO = 1.225e9
TONES = "2.454e9,2.456e9"
# the reference of the convergence run: 32 points a LO period, the search over by 460 ns, 120 ns to settle in
# high gain, 100 ns in low gain, 0.5 us windows; conversion.sp now runs the halved settling (COMMITTED), which the
# run found to move no figure by a tenth of its margin
COMMITTED = "settle_half"
BENCH = {"points": 32, "search_ns": 460, "settle_high_ns": 120, "settle_low_ns": 100, "window_ns": 500}
VARIANTS = {
    "bench": {},
    "settle_half": {"settle_high_ns": 60, "settle_low_ns": 50},
    "settle_double": {"settle_high_ns": 240, "settle_low_ns": 200},
    "step_half": {"points": 64},
    "window_1us": {"window_ns": 1000},
}
TRAN = re.compile(r"^tran \S+ \S+ \S+ \S+$", re.M)
LOW_AT = re.compile(r"^\.param low_at = \S+$", re.M)
FIGURES = ("tail_code", "gain_high_db", "gain_low_db", "gain_step_db", "iip3_high_dbm", "iip3_low_dbm")


def timeline(points, search_ns, settle_high_ns, settle_low_ns, window_ns):
    """Step in ps, and the high window's start, the request for low gain, the low window's start and the end in ns."""
    high = search_ns + settle_high_ns
    low_at = high + window_ns
    low = low_at + settle_low_ns
    return 1e12 / F_LO / points, high, low_at, low, low + window_ns


def deck(**values):
    """conversion.sp with its analysis and its request for low gain set to the given timeline."""
    text = DECK.read_text()
    if len(TRAN.findall(text)) != 1 or len(LOW_AT.findall(text)) != 1:
        raise SystemExit(f"{DECK}: the analysis and the low-gain request are not where this study expects them")
    step_ps, high, low_at, _, stop = timeline(**values)
    text = TRAN.sub(f"tran {step_ps!r}p {stop / 1000:g}u {high / 1000:g}u {step_ps!r}p", text)
    return LOW_AT.sub(f".param low_at = {low_at / 1000:g}u", text)


def post(values):
    _, high, _, low, _ = timeline(**values)
    return (f"{sys.executable} benches/mixing/conversion.py --f-lo {F_LO} --tones {TONES} "
            f"--length {values['window_ns']:g}e-9 --window high={high:g}e-9 --window low={low:g}e-9 "
            f"--search run.log if.txt")


def run(name, folder, header, netlist):
    values = dict(BENCH, **VARIANTS[name])
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conversion.sp").write_text(deck(**values))
    command = [sys.executable, str(ROOT / "benches" / "command.py"), "--deck", str(folder / "conversion.sp"),
               "--header", str(header), "--netlist", str(netlist), "--dir", str(folder / "run"),
               "--output", "if.txt", "--post", post(values)]
    with open(folder / "command.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=log, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise SystemExit(f"{name}: the bench failed ({folder / 'command.log'})")
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise SystemExit(f"{name}: {', '.join(missing)} not printed")
    simulated_us = timeline(**values)[-1] / 1000
    return name, found, usage.ru_utime + usage.ru_stime, simulated_us


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="convergence.py",
        description="the block's conversion bench with its settling halved and doubled, its step halved and its "
                    "window doubled")
    parser.add_argument("--corner", default="slow_hot", help="a corner of benches/block/corner_*.inc (default slow_hot)")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "harmonic_mixer.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "block" / "convergence"))
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each ngspice on one thread")
    args = parser.parse_args(argv)

    header, netlist = HERE / f"corner_{args.corner}.inc", Path(args.netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
    if deck(**{**BENCH, **VARIANTS[COMMITTED]}) != DECK.read_text():
        raise SystemExit(f"{DECK}: its timeline is no longer the study's own copy; mend BENCH or COMMITTED")
    folder = Path(args.out).resolve() / args.corner
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda name: run(name, folder, header, netlist), VARIANTS))

    reference = results[0][1]
    print(f"{'variant':<14}" + "".join(f"{figure:>16}" for figure in FIGURES) + f"{'cpu_s':>9}{'sim_us':>8}")
    for name, found, seconds, simulated_us in results:
        cells = [found[FIGURES[0]]]
        for figure in FIGURES[1:]:
            value = float(found[figure])
            cells.append(f"{value:.2f}" if name == "bench" else f"{value:.2f} ({value - float(reference[figure]):+.2f})")
        print(f"{name:<14}" + "".join(f"{cell:>16}" for cell in cells) + f"{seconds:>9.1f}{simulated_us:>8.2f}")


if __name__ == "__main__":
    main()
