import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches"))
import command  # noqa: E402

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

# the reference of the supply bench's run: 32 points a LO period, 80 ns to settle from the operating point, then
# the mean over 40 whole LO periods; its variants halve and double each. supply.sp now takes the mean over the
# halved window with the doubled step (SUPPLY_COMMITTED), which moved idd_ma by less than a tenth of its margin at
# fast_cold; the halved settling moved it by more, so the bench settles 80 ns
SUPPLY_COMMITTED = "window_half_step_double"
SUPPLY_DECK = HERE / "supply.sp"
SUPPLY = {"points": 32, "settle_ns": 80, "periods": 40}
SUPPLY_VARIANTS = {
    "bench": {},
    "settle_half": {"settle_ns": 40},
    "settle_double": {"settle_ns": 160},
    "step_half": {"points": 64},
    "step_double": {"points": 16},
    "window_half": {"periods": 20},
    "window_double": {"periods": 80},
    "window_half_step_double": {"periods": 20, "points": 16},
}
SUPPLY_MEAS = re.compile(r"^meas tran idd avg i\(vsup\) from=\S+ to=\S+$", re.M)
SUPPLY_FIGURES = ("idd_ma",)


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


def supply_deck(points, settle_ns, periods):
    """supply.sp with its analysis and its mean set to the given step, settling and number of LO periods."""
    text = SUPPLY_DECK.read_text()
    if len(TRAN.findall(text)) != 1 or len(SUPPLY_MEAS.findall(text)) != 1:
        raise SystemExit(f"{SUPPLY_DECK}: the analysis and the mean are not where this study expects them")
    step_ps = 1e12 / F_LO / points
    stop_ns = settle_ns + periods / F_LO * 1e9
    text = TRAN.sub(f"tran {step_ps!r}p {stop_ns!r}n {settle_ns}n {step_ps!r}p", text)
    return SUPPLY_MEAS.sub(f"meas tran idd avg i(vsup) from={settle_ns}n to={stop_ns!r}n", text)


def post(values):
    _, high, _, low, _ = timeline(**values)
    return (f"{sys.executable} benches/mixing/conversion.py --f-lo {F_LO} --tones {TONES} "
            f"--length {values['window_ns']:g}e-9 --window high={high:g}e-9 --window low={low:g}e-9 "
            f"--search run.log if.txt")


def timed(name, folder, deck_name, text, header, netlist, wanted, further=()):
    """One variant's deck written to its own folder and run through command.py; (figures, CPU s)."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    arguments = ["--deck", str(folder / deck_name), "--header", str(header), "--netlist", str(netlist),
                 "--dir", str(folder / "run"), *further]
    try:
        return command.timed(arguments, folder, wanted)
    except command.BenchError as error:
        raise SystemExit(f"{name}: {error}") from None


def run(name, folder, header, netlist):
    values = dict(BENCH, **VARIANTS[name])
    found, seconds = timed(name, folder, "conversion.sp", deck(**values), header, netlist, FIGURES,
                           ("--output", "if.txt", "--post", post(values)))
    return name, found, seconds, timeline(**values)[-1] / 1000


def run_supply(name, folder, header, netlist):
    values = dict(SUPPLY, **SUPPLY_VARIANTS[name])
    found, seconds = timed(name, folder, "supply.sp", supply_deck(**values), header, netlist, SUPPLY_FIGURES)
    return name, found, seconds, (values["settle_ns"] + values["periods"] / F_LO * 1e9) / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="convergence.py",
        description="the block's conversion bench with its settling halved and doubled, its step halved and its "
                    "window doubled, or its supply bench with each of the three halved and doubled")
    parser.add_argument("--bench", choices=("conversion", "supply"), default="conversion")
    parser.add_argument("--corner", default="slow_hot", help="a corner of benches/block/corner_*.inc (default slow_hot)")
    parser.add_argument("--header", help="the corner's header as the bench runs it (default: the corner's file)")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "harmonic_mixer.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "block" / "convergence"))
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each ngspice on one thread")
    args = parser.parse_args(argv)

    header = Path(args.header or HERE / f"corner_{args.corner}.inc").resolve()
    netlist = Path(args.netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
    if args.bench == "conversion":
        if deck(**{**BENCH, **VARIANTS[COMMITTED]}) != DECK.read_text():
            raise SystemExit(f"{DECK}: its timeline is no longer the study's own copy; mend BENCH or COMMITTED")
        runner, variants, figures, labels = run, VARIANTS, FIGURES, 1
    else:
        if supply_deck(**{**SUPPLY, **SUPPLY_VARIANTS[SUPPLY_COMMITTED]}) != SUPPLY_DECK.read_text():
            raise SystemExit(f"{SUPPLY_DECK}: its timeline is no longer the study's own copy; mend SUPPLY or "
                             "SUPPLY_COMMITTED")
        runner, variants, figures, labels = run_supply, SUPPLY_VARIANTS, SUPPLY_FIGURES, 0
    folder = Path(args.out).resolve() / args.bench / args.corner
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda name: runner(name, folder, header, netlist), variants))

    reference = results[0][1]
    digits = 2 if args.bench == "conversion" else 4
    print(f"{'variant':<14}" + "".join(f"{figure:>16}" for figure in figures) + f"{'cpu_s':>9}{'sim_us':>8}")
    for name, found, seconds, simulated_us in results:
        cells = [found[figure] for figure in figures[:labels]]
        for figure in figures[labels:]:
            value = float(found[figure])
            change = value - float(reference[figure])
            cells.append(f"{value:.{digits}f}" if name == "bench" else f"{value:.{digits}f} ({change:+.{digits}f})")
        print(f"{name:<14}" + "".join(f"{cell:>16}" for cell in cells) + f"{seconds:>9.1f}{simulated_us:>8.2f}")


if __name__ == "__main__":
    main()
