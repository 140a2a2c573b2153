import contextlib
import functools
import inspect
import tomllib
from pathlib import Path

SPECS = Path(__file__).resolve().parents[2] / "specs" / "mixer_2g45.toml"


class SpecError(KeyError, ValueError):
    """A block parameter file, or a table or size in it, that the builders refuse."""

    def __str__(self):
        return str(self.args[0]) if self.args else ""


def named(error):
    error.named = True
    return error


def parameters(name, required, specs=None):
    """The block parameters of one cell, with the keys it must have."""
    specs = Path(specs or SPECS)
    table = tomllib.loads(specs.read_text())
    if name not in table:
        raise named(SpecError(f"{specs} has no [{name}] table"))
    missing = [key for key in required if key not in table[name]]
    if missing:
        raise named(SpecError(f"{specs} [{name}] lacks {', '.join(missing)}"))
    return dict(table[name])


def cell_parameters(name, cells, required, kind, specs=None):
    """The parameters of one of a module's cells, refusing a name that is not among them."""
    if name not in cells:
        raise KeyError(f"{name} is not one of the {kind} cells {', '.join(cells)}")
    return parameters(name, required, specs)


@contextlib.contextmanager
def reading(name, path=None):
    """An error that a size or key of table `name` raises inside is raised again, of the same kind, with the
    parameter file and the table before its message; an error named by an inner table passes unchanged. A layout
    error of the table's cell (a route that finds no room) is tagged as well, because the table's sizes are what
    the layout was drawn from."""
    try:
        yield
    except (ValueError, KeyError) as error:
        if getattr(error, "named", False):
            raise
        path = Path(path or SPECS)
        reason = error.args[0] if error.args else type(error).__name__
        # a builder that names its table and keys already gets the file alone
        message = f"{path} {reason}" if str(reason).startswith(f"[{name}]") else f"{path} [{name}]: {reason}"
        try:
            again = type(error)(message)
        except TypeError:
            again = SpecError(message)
        raise named(again) from error


def naming(table=None):
    """A builder of one table (`table`, or its `name` argument), run inside reading()."""
    def wrap(function):
        signature = inspect.signature(function)

        @functools.wraps(function)
        def run(*args, **kwargs):
            bound = signature.bind(*args, **kwargs).arguments
            with reading(table or bound.get("name"), bound.get("path")):
                return function(*args, **kwargs)
        return run
    return wrap


def run_checks(name, checks, caught, error):
    """Runs each check of a table's values before anything is drawn; a refusal of the types in `caught` becomes
    `error` naming the table and the keys that the check reads."""
    for keys, check in checks.items():
        try:
            check()
        except caught as problem:
            raise error(f"[{name}] {', '.join(keys)}: {problem}") from None
