import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


def cells(config, root=None):
    """(cell, layout path) for every cell that a signoff configuration lists, in its order."""
    config = Path(config)
    root = Path(root) if root is not None else Path.cwd()
    try:
        table = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{config}: no such configuration") from None
    except OSError as error:
        raise ConfigError(f"{config}: not readable ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{config}: not readable as TOML ({error})") from None

    library = table.get("library", {})
    entries = table.get("cell", [])
    if not isinstance(library, dict):
        raise ConfigError(f"{config}: [library] is not a table")
    if not isinstance(library.get("cells", []), list):
        raise ConfigError(f"{config}: [library] cells is not a list of cell names")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ConfigError(f"{config}: [[cell]] entries are not tables")
    default = library.get("layout")
    found = {}
    for name in library["cells"] if "cells" in library else []:
        found[name] = default
    for entry in entries:
        if "name" not in entry:
            raise ConfigError(f"{config}: a [[cell]] entry has no name")
        if not isinstance(entry["name"], str) or not entry["name"]:
            raise ConfigError(f"{config}: cell name {entry['name']!r} is not text")
        found[entry["name"]] = entry.get("layout", found.get(entry["name"], default))
    if not found:
        raise ConfigError(f"{config}: lists no cells")

    listed = []
    for name, pattern in found.items():
        if not isinstance(name, str) or not name:
            raise ConfigError(f"{config}: cell name {name!r} is not text")
        if not isinstance(pattern, str) or not pattern:
            raise ConfigError(f"{config}: cell {name} has no layout path")
        listed.append((name, root / pattern.replace("{cell}", name)))
    return listed
