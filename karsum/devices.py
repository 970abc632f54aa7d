"""Device tables read from the committed characterisation data."""

import csv
import math
from pathlib import Path

from .errors import KarsumError

TABLE = Path(__file__).resolve().parent.parent / "data" / "sky130_detector_devices.csv"
COLUMNS = ["corner", "part", "l_um", "quantity", "value"]


class DeviceTableError(KarsumError):
    pass


class DeviceTable:
    def __init__(self, rows, source="device table"):
        self.values = {}
        for line, row in rows:
            where = f"{source}, line {line}"
            if len(row) != len(COLUMNS) or any(cell.strip() == "" for cell in row):
                raise DeviceTableError(f"{where}: expected {len(COLUMNS)} fields, got {row}")
            corner, part, length, quantity, value = row
            try:
                length, value = float(length), float(value)
            except ValueError:
                raise DeviceTableError(f"{where}: L and value must be numbers, got {row}") from None
            if not (math.isfinite(length) and math.isfinite(value)):
                raise DeviceTableError(f"{where}: L and value must be finite, got {row}")
            key = (corner, part, length, quantity)
            if key in self.values:
                raise DeviceTableError(f"{where}: {part} {quantity} at L = {length} um, {corner} "
                                       "is given twice")
            self.values[key] = value
        if not self.values:
            raise DeviceTableError(f"{source}: the device table is empty")
        self.corners = sorted({key[0] for key in self.values})

    @classmethod
    def load(cls, path=TABLE):
        try:
            with open(path, newline="") as handle:
                lines = list(enumerate(handle, start=1))
        except OSError as error:
            raise DeviceTableError(f"{path}: cannot read the device table ({error.strerror})") from None
        data = [(number, line) for number, line in lines if not line.startswith("#") and line.strip()]
        if not data:
            raise DeviceTableError(f"{path}: the device table is empty")
        header = next(csv.reader([data[0][1]]))
        if header != COLUMNS:
            raise DeviceTableError(f"{path}, line {data[0][0]}: header must be {','.join(COLUMNS)}")
        rows = [(number, next(csv.reader([line]))) for number, line in data[1:]]
        return cls(rows, str(path))

    def get(self, corner, part, length, quantity):
        try:
            return self.values[(corner, part, float(length), quantity)]
        except KeyError:
            raise DeviceTableError(f"device table has no {part} {quantity} at L = {length} um, "
                                   f"{corner}") from None

    def lengths(self, part):
        return sorted({key[2] for key in self.values if key[1] == part})

    def worst(self, part, length, quantity, pick=min):
        """The value that pick (min or max) selects over every corner, with its corner."""
        pairs = [(self.get(corner, part, length, quantity), corner) for corner in self.corners]
        value, corner = pick(pairs)
        return corner, value
