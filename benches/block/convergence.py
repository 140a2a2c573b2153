import argparse
import math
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
# the reference of the convergence run: 32 points a LO period, 120 ns to settle in high gain, 100 ns in low gain,
# 0.5 us windows; conversion.sp runs the halved settling (COMMITTED), which the run found to move no figure by a
# tenth of its margin. search_ns is the controller's own: from a release to its last decision, 36 periods of wait,
# half a period and five decisions four periods apart, 20 ns each.
COMMITTED = "settle_half"
BENCH = {"points": 32, "search_ns": 1130, "settle_high_ns": 120, "settle_low_ns": 100, "window_ns": 500}
VARIANTS = {
    "bench": {},
    "settle_half": {"settle_high_ns": 60, "settle_low_ns": 50},
    "settle_double": {"settle_high_ns": 240, "settle_low_ns": 200},
    "step_half": {"points": 64},
    "window_1us": {"window_ns": 1000},
}
# reset is released at 30 ns; after the low-gain window EN falls on the next falling CLK edge (10 ns plus whole
# periods) for 200 ns, with reset low from 40 to 80 ns into it; the window after EN rose starts a whole number of
# 50 ns after the first window, so that both fall on the record's samples
RELEASE_NS, EN_LOW_NS, RESET_AT_NS, RESET_NS, PERIOD_NS, GRID_NS = 30, 200, 40, 40, 20, 50
PARAMS = ("low_at", "en_off", "reset_low", "reset_high", "en_on")
SETTINGS = {name: re.compile(rf"^\.param {name} = \S+$", re.M) for name in PARAMS}
SETTINGS.update({name: re.compile(rf"^set {name} = \S+$", re.M)
                 for name in ("step", "first_high", "first_code_at", "first_cm_to", "first_stop")})
FIGURES = ("tail_code", "tail_code_enable_again", "gain_high_db", "gain_low_db", "gain_step_db", "iip3_high_dbm",
           "iip3_low_dbm", "gain_high_enable_again_db")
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
TRAN = re.compile(r"^tran \S+ \S+ \S+ \S+$", re.M)
SUPPLY_MEAS = re.compile(r"^meas tran idd avg i\(vsup\) from=\S+ to=\S+$", re.M)
SUPPLY_FIGURES = ("idd_ma",)


def timeline(points, search_ns, settle_high_ns, settle_low_ns, window_ns):
    """Step in ps and every time of the deck in ns, by the deck's own setting names."""
    high = RELEASE_NS + search_ns + settle_high_ns
    low_at = high + window_ns
    low = low_at + settle_low_ns
    en_off = 10 + PERIOD_NS * math.ceil((low + window_ns - 10) / PERIOD_NS)
    en_on = en_off + EN_LOW_NS
    again = high + GRID_NS * math.ceil((en_on + search_ns + settle_high_ns - high) / GRID_NS)
    return {"step_ps": 1e12 / F_LO / points, "first_high": high, "low_at": low_at, "low": low, "en_off": en_off,
            "reset_low": en_off + RESET_AT_NS, "reset_high": en_off + RESET_AT_NS + RESET_NS, "en_on": en_on,
            "first_code_at": en_off - GRID_NS, "again": again, "first_stop": again + window_ns}


def deck(**values):
    """conversion.sp with its times set to the given timeline."""
    text = DECK.read_text()
    if any(len(pattern.findall(text)) != 1 for pattern in SETTINGS.values()):
        raise SystemExit(f"{DECK}: the run's times are not where this study expects them")
    times = timeline(**values)
    lines = {name: f"{times[name] / 1000:g}u" for name in PARAMS + ("first_high", "first_code_at", "first_stop")}
    lines["first_cm_to"] = f"{times['en_off'] / 1000:g}u"
    lines["step"] = f"{times['step_ps']!r}p"
    # a control variable set to a number is substituted with six digits, so the deck sets strings
    for name, pattern in SETTINGS.items():
        text = pattern.sub(f".param {name} = {lines[name]}" if name in PARAMS else f'set {name} = "{lines[name]}"', text)
    return text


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
    times = timeline(**values)
    return (f"{sys.executable} benches/mixing/conversion.py --f-lo {F_LO} --tones {TONES} "
            f"--length {values['window_ns']:g}e-9 --window high={times['first_high']:g}e-9 "
            f"--window low={times['low']:g}e-9 --window high:enable_again={times['again']:g}e-9 "
            f"--search run.log --search-tag enable_again if.txt")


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
    return name, found, seconds, timeline(**values)["first_stop"] / 1000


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
        runner, variants, figures, labels = run, VARIANTS, FIGURES, 2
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
