"""Sized circuit descriptions shared by the schematic and layout writers."""

import json
from dataclasses import asdict, dataclass, field


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int = 1
    group: str = ""

    @property
    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    top: str
    bottom: str
    units: int
    group: str = ""
    w: float = 0.0
    l: float = 0.0

    @property
    def is_unit(self):
        return not self.w


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    p: str
    m: str
    b: str
    w: float
    l: float
    group: str = ""


@dataclass(frozen=True)
class Instance:
    """One placed cell of the project, with its ports' nets."""
    name: str
    cell: str
    pins: dict
    group: str = ""


@dataclass(frozen=True)
class Port:
    name: str
    direction: str


@dataclass
class Circuit:
    cell: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    floating: list = field(default_factory=list)
    unit_capacitor: dict = field(default_factory=dict)

    @property
    def port_names(self):
        return [port.name for port in self.ports]

    def nets(self):
        names = set(self.port_names)
        for device in self.transistors:
            names.update(device.terminals.values())
        for device in self.capacitors:
            names.update((device.top, device.bottom))
        for device in self.resistors:
            names.update((device.p, device.m, device.b))
        for instance in self.instances:
            names.update(instance.pins.values())
        return names

    def to_json(self, generator):
        data = {
            "generator": generator,
            "cell": self.cell,
            "ports": self.port_names,
            "directions": {port.name: port.direction for port in self.ports},
            "floating": self.floating,
            "unit_capacitor": self.unit_capacitor,
            "transistors": [asdict(device) for device in self.transistors],
            "capacitors": [asdict(device) for device in self.capacitors],
            "resistors": [asdict(device) for device in self.resistors],
            "instances": [asdict(instance) for instance in self.instances],
        }
        return json.dumps(data, indent=1) + "\n"

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        return cls(
            cell=data["cell"],
            ports=[Port(name, data["directions"][name]) for name in data["ports"]],
            transistors=[Transistor(**device) for device in data["transistors"]],
            capacitors=[Capacitor(**device) for device in data["capacitors"]],
            resistors=[Resistor(**device) for device in data["resistors"]],
            instances=[Instance(**instance) for instance in data.get("instances", [])],
            floating=list(data["floating"]),
            unit_capacitor=dict(data["unit_capacitor"]),
        )


@dataclass
class Sizing:
    """A sized cell with the rule behind each size and the figures it predicts."""
    circuit: Circuit
    rows: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    network: dict = field(default_factory=dict)
    model: object = None

    def add(self, item, size, rule):
        self.rows.append((item, size, rule))
