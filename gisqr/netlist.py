import re

from .tech import to_nm


def length(nm):
    """A length in nm as a SPICE value in um, such as 32u or 0.13u."""
    text = f"{nm / 1000:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


class Device:
    """One kit device card: a MOS is a subcircuit of the kit (d g s b)."""

    def __init__(self, name, model, nodes, **params):
        if "m" in params:
            raise ValueError(f"device {name}: m= is not used; repeat the device or add fingers")
        self.name = name
        self.model = model
        self.nodes = list(nodes)
        self.params = params

    def renamed(self, name, nodes=None):
        return Device(name, self.model, nodes or self.nodes, **self.params)

    def card(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nodes)} {self.model} {values}".rstrip()


class Instance:
    """An instance of another subcircuit of the project, never with m=."""

    def __init__(self, name, subckt, nodes):
        if len(nodes) != len(subckt.ports):
            raise ValueError(f"instance {name} of {subckt.name}: {len(nodes)} nodes for {len(subckt.ports)} ports")
        self.name = name
        self.subckt = subckt
        self.nodes = list(nodes)

    def renamed(self, name, nodes=None):
        return Instance(name, self.subckt, nodes or self.nodes)

    def card(self):
        return f"X{self.name} {' '.join(self.nodes)} {self.subckt.name}"


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.cards = []

    def add(self, card):
        names = {existing.name for existing in self.cards}
        if card.name in names:
            raise ValueError(f"subcircuit {self.name} already has an element {card.name}")
        self.cards.append(card)
        return card

    def children(self):
        seen = []
        for card in self.cards:
            if isinstance(card, Instance):
                for child in card.subckt.children() + [card.subckt]:
                    if child.name not in [s.name for s in seen]:
                        seen.append(child)
        return seen

    def text(self):
        lines = []
        for child in self.children():
            lines += child.own_text() + [""]
        return "\n".join(lines + self.own_text()) + "\n"

    def own_text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [card.card() for card in self.cards]
        lines.append(f".ends {self.name}")
        return lines


def read_devices(text):
    """Device cards of a SPICE text as dicts (name, model, nodes, params in nm), for tests and reports."""
    devices = []
    for line in text.splitlines():
        if not line.upper().startswith("XM") and not line.upper().startswith("M"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        devices.append({
            "name": words[0],
            "nodes": positional[:-1],
            "model": positional[-1],
            "w_nm": to_nm(params["w"]) if "w" in params else None,
            "l_nm": to_nm(params["l"]) if "l" in params else None,
            "ng": int(params.get("ng", "1")),
            "m": params.get("m"),
        })
    return devices


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"no .subckt {name} in the netlist")
    return match.group(1).split()
