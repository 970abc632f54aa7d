"""Device tables read from the committed characterisation data."""

import csv
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "data" / "sky130_detector_devices.csv"


class DeviceTable:
    def __init__(self, rows):
        self.values = {}
        for row in rows:
            key = (row["corner"], row["part"], float(row["l_um"]), row["quantity"])
            self.values[key] = float(row["value"])
        if not self.values:
            raise ValueError("the device table is empty")
        self.corners = sorted({key[0] for key in self.values})

    @classmethod
    def load(cls, path=TABLE):
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
        return cls(csv.DictReader(lines))

    def get(self, corner, part, length, quantity):
        try:
            return self.values[(corner, part, float(length), quantity)]
        except KeyError:
            raise KeyError(f"device table has no {part} {quantity} at L = {length} um, {corner}") from None

    def lengths(self, part):
        return sorted({key[2] for key in self.values if key[1] == part})

    def worst(self, part, length, quantity, pick=min):
        """The corner and value that pick (min or max) selects over every corner."""
        pairs = [(self.get(corner, part, length, quantity), corner) for corner in self.corners]
        value, corner = pick(pairs)
        return corner, value
