import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import tech

CACHE = Path("build") / "pcells"
BATCH_SCRIPT = Path(__file__).with_name("pcell_batch.py")

# counts KLayout processes started, for the rebuild test
runs = 0


class PCellError(Exception):
    pass


def describe(pcell, params):
    return f"{pcell}({', '.join(f'{k}={v}' for k, v in sorted(params.items()))})"


def cell_name(pcell, params):
    text = json.dumps([pcell, sorted(params.items()), tech.kit_version()])
    digest = hashlib.sha1(text.encode()).hexdigest()[:8]
    slug = "_".join(f"{k}{str(v).replace('.', 'p')}" for k, v in sorted(params.items()))
    return f"{pcell}_{slug}_{digest}"


def cache_file(pcell, params, cache=None):
    return Path(cache or CACHE) / f"{cell_name(pcell, params)}.gds"


def klayout_command():
    return os.environ.get("GISQR_KLAYOUT", "klayout")


def prepare(requests, cache=None):
    """Draws every (pcell, params) not yet cached, all in one KLayout process."""
    global runs
    cache = Path(cache or CACHE)
    missing = {}
    for pcell, params in requests:
        params = {k: str(v) for k, v in params.items()}
        path = cache_file(pcell, params, cache)
        if not path.exists():
            missing[path] = (pcell, params)
    if not missing:
        return

    names = "; ".join(describe(*item) for item in missing.values())
    program = shutil.which(klayout_command())
    if program is None:
        raise PCellError(f"klayout ({klayout_command()}) is not on PATH, so these devices cannot be drawn: {names}")

    cache.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gisqr-pcells-") as work:
        spec = Path(work) / "requests.json"
        partial = {path: Path(work) / path.name for path in missing}
        spec.write_text(json.dumps([
            {"pcell": pcell, "params": params, "name": path.stem, "out": str(partial[path])}
            for path, (pcell, params) in missing.items()
        ]))
        # the kit's PCell library writes each preprocessed module to one fixed name in the temporary folder and
        # removes it after import, so KLayout processes running at once remove each other's files; each batch
        # gets a folder of its own
        env = dict(os.environ, KLAYOUT_PATH=str(tech.klayout_path()), TMPDIR=work)
        runs += 1
        result = subprocess.run(
            [program, "-zz", "-r", str(BATCH_SCRIPT), "-rd", f"spec={spec}"],
            env=env, capture_output=True, text=True,
        )
        failures = [line[len("PCELL FAILED: "):] for line in result.stdout.splitlines() if line.startswith("PCELL FAILED: ")]
        if failures:
            raise PCellError("the kit's PCell failed for " + "; ".join(failures))
        if result.returncode != 0:
            tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
            raise PCellError(f"klayout exited with {result.returncode} while drawing {names}: " + " | ".join(tail))
        for path, temporary in partial.items():
            if not temporary.exists():
                raise PCellError(f"klayout wrote no layout for {describe(*missing[path])}")
            shutil.move(str(temporary), path)


def load(layout, pcell, params, cache=None):
    """The cached device as a static cell of `layout` (drawn first if it is not cached)."""
    params = {k: str(v) for k, v in params.items()}
    path = cache_file(pcell, params, cache)
    if not path.exists():
        prepare([(pcell, params)], cache)
    name = path.stem
    existing = layout.cell(name)
    if existing is not None:
        return existing
    source = db.Layout()
    source.read(str(path))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell
