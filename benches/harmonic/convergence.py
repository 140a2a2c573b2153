import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches"))
import command  # noqa: E402

DECK = HERE / "harmonic.sp"
F_LO = 1.225e9
# the bench as committed: 32 points a LO period, the record from 1240 ns, 40 periods, 60 ns at each end code
BENCH = {"points": 32, "start_ns": 1240, "periods": 40, "settle_ns": 60}
VARIANTS = {
    "bench": {},
    "step_64": {"points": 64},
    "step_128": {"points": 128},
    "start_1200": {"start_ns": 1200},
    "start_1320": {"start_ns": 1320},
    "periods_20": {"periods": 20},
    "periods_80": {"periods": 80},
    "settle_30": {"settle_ns": 30},
    "settle_120": {"settle_ns": 120},
}
MAIN = re.compile(r"^tran \S+ \S+ 1240n \S+$", re.M)
END = re.compile(r"^tran \S+ \S+ 60n \S+$", re.M)
FIGURES = ("tail_code", "ratio_pct", "ratio_code0_pct", "ratio_code63_pct")


def tran(points, start_ns, periods):
    step_ps = 1e12 / F_LO / points
    return f"tran {step_ps!r}p {start_ns + periods / F_LO * 1e9!r}n {start_ns}n {step_ps!r}p"


def deck(points, start_ns, periods, settle_ns):
    """harmonic.sp with its three analyses set to the given step, record start, length and end-code settling."""
    text = DECK.read_text()
    if len(MAIN.findall(text)) != 1 or len(END.findall(text)) != 2:
        raise SystemExit(f"{DECK}: the search run and the two end-code runs are not where this study expects them")
    text = MAIN.sub(tran(points, start_ns, periods), text)
    return END.sub(tran(points, settle_ns, periods), text)


def run(name, folder, header, netlist):
    values = dict(BENCH, **VARIANTS[name])
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "harmonic.sp").write_text(deck(**values))
    records = "ratio_pct=drain.txt ratio_code0_pct=drain_code0.txt ratio_code63_pct=drain_code63.txt"
    arguments = ["--deck", str(folder / "harmonic.sp"), "--header", str(header), "--netlist", str(netlist),
                 "--dir", str(folder / "run"),
                 "--post", f"{sys.executable} benches/harmonic/ratio.py --f-lo {F_LO} --search run.log {records}"]
    try:
        found, seconds = command.timed(arguments, folder, FIGURES)
    except command.BenchError as error:
        raise SystemExit(f"{name}: {error}") from None
    return name, values, found, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="convergence.py",
                                     description="the harmonic bench with its step, settling and window halved and doubled")
    parser.add_argument("--corner", default="tt", help="a corner of benches/harmonic/corner_*.inc (default tt)")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "harmonic_gen.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "harmonic" / "convergence"))
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each ngspice on one thread")
    args = parser.parse_args(argv)

    header = HERE / f"corner_{args.corner}.inc"
    for path in (header, Path(args.netlist)):
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
    folder = Path(args.out) / args.corner
    if deck(**BENCH) != DECK.read_text():
        raise SystemExit(f"{DECK}: its analyses are no longer those of the study's own copy; mend BENCH")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda name: run(name, folder, header, Path(args.netlist)), VARIANTS))
    print(f"{'variant':<12} {'points':>6} {'start':>6} {'periods':>7} {'settle':>6} "
          + " ".join(f"{figure:>16}" for figure in FIGURES) + f" {'cpu_s':>7}")
    for name, values, found, seconds in results:
        print(f"{name:<12} {values['points']:>6} {values['start_ns']:>6} {values['periods']:>7} {values['settle_ns']:>6} "
              + " ".join(f"{found[figure]:>16}" for figure in FIGURES) + f" {seconds:>7.1f}")


if __name__ == "__main__":
    main()
