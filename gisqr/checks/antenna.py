import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gisqr import tech
from gisqr.checks.config import ConfigError, cells


class ReportError(Exception):
    pass


@dataclass
class Result:
    cell: str
    passed: bool
    detail: str
    markers: dict = field(default_factory=dict)

    def line(self, width=0):
        return f"{self.cell:<{width}}  {'pass' if self.passed else 'FAIL'}  {self.detail}"


def kit_runner():
    return tech.klayout_path() / "tech" / "drc" / "run_drc.py"


def read_report(path):
    """(top cell, {rule: markers}) from a KLayout report database; ReportError if it cannot be read."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise ReportError(f"{path}: not readable as a report database ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: root element is <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: has no items section")

    markers = Counter()
    for item in items:
        if item.tag != "item":
            raise ReportError(f"{path}: unexpected <{item.tag}> in the items section")
        # the database quotes category names: 'Ant.b_Metal1'
        rule = (item.findtext("category") or "").strip().strip("'")
        markers[rule or "(no rule)"] += 1
    return (root.findtext("top-cell") or "").strip(), dict(markers)


def check(gds, cell, run_dir, runner=None):
    """Runs the kit's antenna deck on one cell in run_dir (emptied first) and judges its report."""
    try:
        return _check(Path(gds), cell, Path(run_dir), runner)
    except Exception as error:
        return Result(cell, False, f"check crashed: {error!r}")


def _check(gds, cell, run_dir, runner):
    def fail(detail):
        return Result(cell, False, detail)

    runner = Path(runner) if runner is not None else kit_runner()
    if not gds.is_file():
        return fail(f"no layout at {gds}")
    if not runner.is_file():
        return fail(f"no DRC runner at {runner}")
    if shutil.which("klayout") is None:
        return fail("klayout is not on PATH")

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    log = run_dir / "runner.log"
    command = [
        sys.executable, str(runner),
        f"--path={gds.resolve()}", f"--topcell={cell}", f"--run_dir={run_dir.resolve()}",
        "--antenna_only", "--density_thr=1",
    ]
    with log.open("w") as out:
        code = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT).returncode

    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        return fail(f"{runner.name} exited {code} and wrote no report (log {log})")
    if len(reports) > 1:
        return fail(f"{len(reports)} reports in {run_dir}, expected one")
    try:
        top, markers = read_report(reports[0])
    except ReportError as error:
        return fail(f"{error}; {runner.name} exited {code}")
    if top != cell:
        return fail(f"{reports[0]} is a report on cell {top!r}, not {cell}")
    if markers:
        listed = ", ".join(f"{rule}: {count}" for rule, count in sorted(markers.items()))
        return Result(cell, False, listed, markers)
    if code != 0:
        return fail(f"{runner.name} exited {code} with no markers, so the run did not finish (log {log})")
    return Result(cell, True, "no markers")


def run_cell(name, gds, out):
    # the run folder is removed before each run, so the name must stay inside --out
    if not isinstance(name, str) or name in ("", ".", "..") or Path(name).name != name:
        return Result(name, False, f"cell name {name!r} cannot name a run folder")
    return check(gds, name, out / name)


def jobs_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be 1 or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gisqr.checks.antenna",
        description="Runs the kit's antenna rules (run_drc.py --antenna_only) on every cell of a signoff configuration.",
    )
    parser.add_argument("config", help="signoff configuration, such as signoff/mixer.toml")
    parser.add_argument("--out", default="build/antenna", help="folder for the run folders, one for each cell")
    parser.add_argument("--jobs", type=jobs_count, default=os.cpu_count() or 1, help="cells run at once")
    args = parser.parse_args(argv)

    try:
        listed = cells(args.config)
    except ConfigError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    width = max(len(name) for name, _ in listed)
    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(lambda entry: run_cell(entry[0], entry[1], out), listed):
            print(result.line(width), flush=True)
            failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
