import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_NM = 5

# model name -> (PCell of SG13_dev, prefix of its entries in the kit's tech json, polarity)
MOS_DEVICES = {
    "sg13_lv_nmos": ("nmos", "nmos", "n"),
    "sg13_lv_pmos": ("pmos", "pmos", "p"),
    "sg13_hv_nmos": ("nmosHV", "nmosHV", "n"),
    "sg13_hv_pmos": ("pmosHV", "pmosHV", "p"),
}


class TechError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise TechError(f"PDK_ROOT={root} has no {KIT} folder")
    return kit


def klayout_path():
    return pdk_root() / "libs.tech" / "klayout"


def models_folder():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def read_kit(path):
    """A file of the kit as text, or a TechError that names it."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TechError(f"{path} is not readable ({error.strerror})") from None


@lru_cache(maxsize=None)
def tech_params():
    path = klayout_path() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


@lru_cache(maxsize=None)
def layers():
    """name.purpose -> (layer, datatype), read from the kit's KLayout layer properties."""
    path = klayout_path() / "tech" / "sg13g2.lyp"
    table = {}
    for props in ElementTree.parse(path).getroot().iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return table


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise TechError(f"layer {name!r} is not in the kit's layer properties") from None


@lru_cache(maxsize=None)
def kit_models():
    """Subcircuit names of four-terminal MOS models in the kit's ngspice libraries."""
    folder = pdk_root() / "libs.tech" / "ngspice" / "models"
    names = set()
    for path in folder.glob("sg13g2_mos*_mod.lib"):
        for match in re.finditer(r"^\.subckt\s+(\S+)\s+d\s+g\s+s\s+b\b", path.read_text(), re.M | re.I):
            names.add(match.group(1))
    return names


def kit_version():
    """A short text that changes whenever the kit's PCells or rules change."""
    parts = []
    for path in (pdk_root() / "versions.txt", klayout_path() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"):
        if path.exists():
            stat = path.stat()
            parts.append(f"{path.name}:{stat.st_size}:{int(stat.st_mtime)}")
    return ";".join(parts)


def um(value):
    return value_si(value) * 1e6


def value_si(value):
    """Parse a SPICE-style length such as '4u', '0.13u' or 130e-9 into metres."""
    if isinstance(value, (int, float)):
        return float(value)
    text = str(value).strip().lower()
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)\s*([munpf]?)m?", text)
    if not match:
        raise ValueError(f"{value!r} is not a length (write it as '4u' or '0.13u')")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


def to_nm(value):
    return round(value_si(value) * 1e9, 6)


def on_grid(value, grid_nm=GRID_NM):
    nm = to_nm(value)
    return abs(nm / grid_nm - round(nm / grid_nm)) < 1e-6


@lru_cache(maxsize=None)
def drc_rules():
    path = klayout_path() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def rule(name):
    """A design rule value in um from the kit's DRC deck (Cnt_a, M1_b, Mn_b for Metal2 to Metal5)."""
    try:
        return float(drc_rules()[name])
    except KeyError:
        raise TechError(f"rule {name!r} is not in the kit's DRC rule values") from None


def mos_limits(device):
    pcell, prefix, _ = MOS_DEVICES[device]
    params = tech_params()
    return {
        "min_w": to_nm(params[f"{prefix}_minW"]),
        "min_l": to_nm(params[f"{prefix}_minL"]),
        "max_w": to_nm(params[f"{prefix}_maxW"]),
        "max_l": to_nm(params[f"{prefix}_maxL"]),
    }
