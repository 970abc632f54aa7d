# Carry detector placement and routing

import argparse
import json
import math
import os
import sys

import klayout.db as db

# Layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
MET2_LABEL = (69, 5)

# Dimensions in nm
GRID = 5
RISER_WIDTH = 260        # met1, encloses via1 by 55 across
RISER_END = 160          # met1 past a via1 centre, 85 past its edge
TRACK_WIDTH = 300
TRACK_PITCH = 600
TRACK_END = 200          # met2 past the last via2 centre, 85 past its edge
TRACK_GAP = 300          # between two tracks sharing a row
CHANNEL_EDGE = 450       # device boundary to the nearest track centre
RISER_SPACE = 400        # least distance between risers of two nets
TRUNK_WIDTH = 400
TRUNK_PITCH = 800
TRUNK_KEEP_OUT = 1500    # around floating-gate wiring
VIA1_SIZE = 150
VIA2_SIZE = 200
VIA3_SIZE = 200
MCON_SIZE = 170
MCON_END = 60            # met1 past an mcon edge along a riser
PAD = 400                # via2 and via3 landings
EXIT_PAD = 500           # met3 landing, large enough for its minimum area
RING_HALF = 85           # half the guard ring's tap and li width
RING_GAP = 400           # between guard rings, so that their contacts clear licon spacing
IMPLANT_MARGIN = 125     # select implant past a tap edge
WELL_MARGIN = 265        # n-well past a guard ring centre line
LI_SPACE = 170
UNIT_SPACE = 1200        # the kit generator's spacing between MIM units
LINE_OFFSETS = (-1000, -400, 200)
DOWN_OFFSET = 800
ROW_VIA_DX = 350         # from the capm edge, clear of capm by more than 100
DOWN_VIA_DX = 900
PLATE_STRIP = 600        # met4 joining top plates
SHIELD_WIDTH = 800
EXIT_SPACE = 1000        # array edge to the floating-gate drop
BLOCK_SPACE = 1000       # floating-gate drop to the transistors
OUTER_MARGIN = 500


class LayoutError(Exception):
    pass


def snap(value):
    return int(round(value / GRID)) * GRID


def grid_nm(microns):
    return 5 * int(round(microns * 200.0))


def cell_name(model, width, length):
    return "%s_w%d_l%d" % (model, grid_nm(width), grid_nm(length))


class Canvas:
    # Shapes of the top cell, drawn through an optional mirror

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}
        self.transform = db.Trans()

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(spec[0], spec[1])
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError("empty box on layer %d/%d" % spec)
        self.cell.shapes(self.layer(spec)).insert(db.Box(x0, y0, x1, y1).transformed(self.transform))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, spec, name, x, y):
        point = self.transform * db.Point(snap(x), snap(y))
        self.cell.shapes(self.layer(spec)).insert(db.Text(name, db.Trans(point.x, point.y)))

    def place(self, child, x, y, mirror=False):
        local = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, snap(x), snap(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), self.transform * local))


def region_boxes(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return []
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]


def load_cell(layout, path):
    if not os.path.isfile(path):
        raise LayoutError("missing device cell %s" % path)
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(path)
    added = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
    tops = [cell for cell in added if cell.parent_cells() == 0]
    if len(tops) != 1:
        raise LayoutError("%s must hold exactly one top cell" % path)
    return tops[0]


class TransistorCell:
    # Generated finger: guard ring, two stubs, one gate contact on top

    def __init__(self, layout, cell):
        self.cell = cell
        boundaries = region_boxes(layout, cell, BOUNDARY)
        diffusions = region_boxes(layout, cell, DIFF)
        if len(boundaries) != 1 or len(diffusions) != 1:
            raise LayoutError("%s: expected one boundary and one diffusion" % cell.name)
        self.boundary = boundaries[0]
        pads = region_boxes(layout, cell, MET1)
        self.stubs = sorted((b for b in pads if b.overlaps(diffusions[0])), key=lambda b: b.left)
        gates = [b for b in pads if not b.overlaps(diffusions[0])]
        if len(self.stubs) != 2 or len(gates) != 1:
            raise LayoutError("%s: expected two stubs and one gate contact" % cell.name)
        self.gate = gates[0]
        self.width = self.boundary.width()
        self.height = self.boundary.height()


class UnitCell:
    # Generated MIM unit: capm on the left, bottom-plate pickup on the right

    def __init__(self, layout, cell):
        self.cell = cell
        self.outline = region_boxes(layout, cell, MET3)[0]
        self.capm = region_boxes(layout, cell, CAPM)[0]
        plates = region_boxes(layout, cell, MET4)
        landings = [b for b in plates if b.overlaps(self.capm)]
        pickups = [b for b in plates if not b.overlaps(self.capm)]
        if len(landings) != 1 or len(pickups) != 1:
            raise LayoutError("%s: expected one top-plate landing and one pickup" % cell.name)
        self.landing = landings[0]
        self.pickup = pickups[0]
        self.pitch_x = self.outline.width() + UNIT_SPACE
        self.pitch_y = self.outline.height() + UNIT_SPACE


class Device:
    # One placed finger

    def __init__(self, transistor, geometry):
        self.transistor = transistor
        self.geometry = geometry
        self.is_p = transistor["model"].startswith("pfet")
        self.mirror = False
        self.x = 0
        self.y = 0
        self.left_net = None
        self.right_net = None

    def to_y(self, y):
        return self.y - y if self.mirror else self.y + y

    def bounds(self):
        box = self.geometry.boundary
        y0, y1 = sorted((self.to_y(box.bottom), self.to_y(box.top)))
        return self.x + box.left, y0, self.x + box.right, y1


class Pin:
    # A met1 riser into a channel, starting where start() says once rows are stacked

    def __init__(self, net, x, from_above, start):
        self.net = net
        self.x = snap(x)
        self.from_above = from_above
        self.start = start


class Channel:
    # Horizontal met2 tracks between rows

    def __init__(self, name, devices_above):
        self.name = name
        self.devices_above = devices_above
        self.pins = []
        self.extents = {}
        self.outer = set()
        self.rows = {}
        self.row_count = 0
        self.y0 = 0
        self.y1 = 0

    def nets(self):
        return sorted({pin.net for pin in self.pins} | set(self.extents))

    def span(self, net):
        xs = [pin.x for pin in self.pins if pin.net == net] + list(self.extents.get(net, []))
        return min(xs) - TRACK_END, max(xs) + TRACK_END

    def assign(self):
        # Pack tracks left edge first, outer nets farthest from the devices
        ends = []
        for outer in (False, True):
            first = len(ends)
            nets = sorted((n for n in self.nets() if (n in self.outer) == outer),
                          key=lambda n: self.span(n)[0])
            for net in nets:
                low, high = self.span(net)
                row = next((r for r in range(first, len(ends)) if ends[r] + TRACK_GAP <= low), None)
                if row is None:
                    ends.append(high)
                    row = len(ends) - 1
                ends[row] = high
                self.rows[net] = row
        self.row_count = len(ends)
        self.check_risers()

    def check_risers(self):
        # Risers of two nets must neither overlap nor cross
        sign = -1 if self.devices_above else 1
        for first in self.pins:
            for second in self.pins:
                if first is second or first.net == second.net or abs(first.x - second.x) >= RISER_SPACE:
                    continue
                if first.from_above == second.from_above:
                    raise LayoutError("%s channel: risers of %s and %s overlap at x = %.3f um"
                                      % (self.name, first.net, second.net, first.x / 1000))
                upper, lower = (first, second) if first.from_above else (second, first)
                if sign * self.rows[upper.net] <= sign * self.rows[lower.net]:
                    raise LayoutError("%s channel: risers of %s and %s cross at x = %.3f um"
                                      % (self.name, upper.net, lower.net, upper.x / 1000))

    def add_outer_row(self):
        self.rows = {net: row + (net in self.outer) for net, row in self.rows.items()}
        self.row_count += 1

    def height(self):
        return 2 * CHANNEL_EDGE + max(self.row_count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        if self.devices_above:
            return self.y1 - CHANNEL_EDGE - self.rows[net] * TRACK_PITCH
        return self.y0 + CHANNEL_EDGE + self.rows[net] * TRACK_PITCH


def pair_columns(devices, floating):
    # Pair p and n fingers that share their middle-channel nets
    switches = [d for d in devices if floating & {d.transistor["d"], d.transistor["s"]}]
    others = [d for d in devices if d not in switches]
    columns = []
    for kind, pool, key in (
            ("gate", others, lambda d: d.transistor["g"]),
            ("switch", switches, lambda d: tuple(sorted((d.transistor["d"], d.transistor["s"]))))):
        unpaired = [d for d in pool if not d.is_p]
        for p in (d for d in pool if d.is_p):
            n = next((d for d in unpaired if key(d) == key(p)), None)
            if n is not None:
                unpaired.remove(n)
            columns.append({"kind": kind, "p": p, "n": n})
        columns += [{"kind": kind, "p": None, "n": n} for n in unpaired]
    return columns


def column_nets(column):
    nets = set()
    for device in (column["p"], column["n"]):
        if device is not None:
            nets |= {device.transistor[t] for t in ("d", "g", "s")}
    return nets


def order_detector(columns, floating_net, array_left):
    # Floating-gate inverter next to its array, then its switch, then the rest
    def rank(column):
        device = column["p"] or column["n"]
        if column["kind"] == "gate" and device.transistor["g"] == floating_net:
            return 0
        return 1 if column["kind"] == "switch" else 2
    ordered = sorted(columns, key=rank)
    return ordered if array_left else ordered[::-1]


def order_shared(columns, left_nets, right_nets):
    # Pull columns toward the detector that they serve
    def pull(column):
        nets = column_nets(column)
        return len(nets & right_nets) - len(nets & left_nets)
    return sorted(columns, key=pull)


def choose_grid(count):
    # Odd rows and columns, few spare cells, about as wide as tall in um
    best = None
    for rows in range(1, count + 1, 2):
        columns = math.ceil(count / rows)
        columns += 1 - columns % 2
        if columns < rows:
            break
        cost = (rows * columns - count + 0.5 * abs(columns - 2.3 * rows), rows)
        if best is None or cost < best[0]:
            best = (cost, rows, columns)
    return best[1], best[2]


def centroid_pattern(groups, rows, columns):
    # Give odd groups the cells nearest the centre and the rest mirrored pairs
    pattern = {}
    centre = (rows // 2, columns // 2)

    def mirror(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    remaining = dict(groups)
    odd = sorted((name for name in remaining if remaining[name] % 2), key=lambda n: (remaining[n], n))
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    near = sorted(cells, key=lambda cell: (1.5 * abs(cell[0] - centre[0]) + abs(cell[1] - centre[1]), cell))
    for name in odd:
        cell = near.pop(0)
        if mirror(cell) in near:
            near.remove(mirror(cell))
        pattern[cell] = name
        remaining[name] -= 1
    half = [cell for cell in cells if cell not in pattern and cell < mirror(cell) and mirror(cell) not in pattern]
    wanted = {name: count // 2 for name, count in remaining.items() if count}
    spare = len(half) - sum(wanted.values())
    if spare < 0:
        raise LayoutError("no common-centroid pattern fits %d x %d cells" % (rows, columns))
    corners = sorted(half, key=lambda cell: -(abs(cell[0] - centre[0]) + abs(cell[1] - centre[1])))
    for cell in corners[:spare]:
        half.remove(cell)
    given = {name: 0 for name in wanted}
    nearest = sorted(half, key=lambda cell: (abs(cell[0] - centre[0]) + abs(cell[1] - centre[1]), cell))
    for name in sorted((n for n in wanted if wanted[n] <= 2 < len(half)), key=lambda n: (wanted[n], n)):
        for cell in nearest[:wanted[name]]:
            pattern[cell] = pattern[mirror(cell)] = name
            half.remove(cell)
            nearest.remove(cell)
        given[name] = wanted[name]
    for cell in half:
        name = max((n for n in wanted if given[n] < wanted[n]),
                   key=lambda n: ((wanted[n] - given[n]) / wanted[n], n))
        given[name] += 1
        pattern[cell] = pattern[mirror(cell)] = name
    return pattern


class Array:
    # Common-centroid array ringed by dummy units, built with its outer side on the left

    def __init__(self, name, capacitors, unit, ports):
        self.name = name
        self.unit = unit
        tops = {c["top"] for c in capacitors}
        if len(tops) != 1:
            raise LayoutError("%s: every unit must share one top-plate net" % name)
        self.top_net = tops.pop()
        self.capacitors = {c["name"]: c for c in capacitors}
        groups = [(c["name"], int(c["units"])) for c in capacitors]
        self.rows, self.columns = choose_grid(sum(count for _, count in groups))
        self.pattern = centroid_pattern(groups, self.rows, self.columns)
        bottoms = sorted({c["bottom"] for c in capacitors})
        self.row_nets = [net for net in bottoms if net in ports]
        self.down_nets = [net for net in bottoms if net not in ports]
        if len(self.row_nets) > len(LINE_OFFSETS):
            raise LayoutError("%s: more than %d port nets on bottom plates" % (name, len(LINE_OFFSETS)))
        self.width = (self.columns + 2) * unit.pitch_x - UNIT_SPACE
        self.height = (self.rows + 2) * unit.pitch_y - UNIT_SPACE
        self.trunk_x = {net: -(index + 1) * TRUNK_PITCH for index, net in enumerate(self.row_nets)}
        self.exit_x = self.width + EXIT_SPACE
        self.outer_left = True
        self.x = 0
        self.y = 0

    def unit_centre(self, column, row):
        return (column * self.unit.pitch_x - self.unit.outline.left,
                row * self.unit.pitch_y - self.unit.outline.bottom)

    def line_y(self, row, net):
        return self.unit_centre(1, row + 1)[1] + LINE_OFFSETS[self.row_nets.index(net)]

    def gap_y(self):
        return (self.rows + 1) * self.unit.pitch_y - UNIT_SPACE // 2

    def global_x(self, x):
        return self.x + x if self.outer_left else self.x - x

    def down_points(self):
        points = []
        for (row, column), name in sorted(self.pattern.items()):
            net = self.capacitors[name]["bottom"]
            if net in self.down_nets:
                x, y = self.unit_centre(column + 1, row + 1)
                points.append((net, x + self.unit.capm.right + DOWN_VIA_DX, y + DOWN_OFFSET))
        return points

    def tie_point(self):
        x, y = self.unit_centre(self.columns + 1, self.rows)
        return x + self.unit.capm.right + ROW_VIA_DX, y

    def lowest_met2(self):
        ys = [self.line_y(0, net) - TRACK_WIDTH // 2 for net in self.row_nets]
        ys += [y - PAD // 2 for _, _, y in self.down_points()]
        ys.append(self.tie_point()[1] - PAD // 2)
        return min(ys)

    def draw(self, canvas):
        unit = self.unit

        # Place units and short each dummy's plates
        for column in range(self.columns + 2):
            for row in range(self.rows + 2):
                dummy = column in (0, self.columns + 1) or row in (0, self.rows + 1)
                if not dummy and (row - 1, column - 1) not in self.pattern:
                    continue
                x, y = self.unit_centre(column, row)
                canvas.place(unit.cell, x, y)
                if dummy:
                    canvas.box(MET4, x + unit.landing.right - 10, y + unit.landing.bottom,
                               x + unit.pickup.left + 10, y + unit.landing.top)

        # Join the dummy ring on met4, open where the spine leaves
        for column in range(self.columns + 1):
            for row in (0, self.rows + 1):
                x, y = self.unit_centre(column, row)
                next_x = self.unit_centre(column + 1, row)[0]
                canvas.box(MET4, x + unit.pickup.right - 10, y - 1000, next_x + unit.landing.left + 10, y + 1000)
        for column in (0, self.columns + 1):
            for row in range(self.rows + 1):
                if column == self.columns + 1 and row == self.rows:
                    continue
                x, y = self.unit_centre(column, row)
                next_y = self.unit_centre(column, row + 1)[1]
                canvas.box(MET4, x + unit.pickup.left, y + unit.pickup.top - 10,
                           x + unit.pickup.right, next_y + unit.pickup.bottom + 10)

        # Join top plates by column strips and a spine in the top gap
        spine_y = self.gap_y()
        strip_x = (unit.landing.left + unit.landing.right) // 2
        for column in range(1, self.columns + 1):
            x, y = self.unit_centre(column, 1)
            canvas.box(MET4, x + strip_x - PLATE_STRIP // 2, y + unit.landing.bottom,
                       x + strip_x + PLATE_STRIP // 2, spine_y + PLATE_STRIP // 2)
        first_x = self.unit_centre(1, 1)[0]
        canvas.box(MET4, first_x + strip_x - PLATE_STRIP // 2, spine_y - PLATE_STRIP // 2,
                   self.exit_x + PAD // 2, spine_y + PLATE_STRIP // 2)

        # Drop the top-plate net to met2 beside the ring
        canvas.square(MET4, self.exit_x, spine_y, PAD)
        canvas.square(VIA3, self.exit_x, spine_y, VIA3_SIZE)
        canvas.square(MET3, self.exit_x, spine_y, EXIT_PAD)
        canvas.square(VIA2, self.exit_x, spine_y, VIA2_SIZE)
        canvas.square(MET2, self.exit_x, spine_y, PAD)

        # Join bottom plates of port nets by met2 lines under the rows
        for row in range(self.rows):
            for net in self.row_nets:
                y = self.line_y(row, net)
                vias = []
                for column in range(self.columns):
                    name = self.pattern.get((row, column))
                    if name is not None and self.capacitors[name]["bottom"] == net:
                        x = self.unit_centre(column + 1, row + 1)[0] + unit.capm.right + ROW_VIA_DX
                        canvas.square(VIA2, x, y, VIA2_SIZE)
                        vias.append(x)
                if vias:
                    trunk = self.trunk_x[net]
                    canvas.box(MET2, trunk - TRACK_END, y - TRACK_WIDTH // 2, max(vias) + TRACK_END, y + TRACK_WIDTH // 2)
                    canvas.square(VIA1, trunk, y, VIA1_SIZE)

        # Drop internal bottom-plate nets to met1 risers
        for net, x, y in self.down_points():
            canvas.square(VIA2, x, y, VIA2_SIZE)
            canvas.square(MET2, x, y, PAD)
            canvas.square(VIA1, x, y, VIA1_SIZE)

        # Tie the dummy ring to the shield beside it
        x, y = self.tie_point()
        canvas.square(VIA2, x, y, VIA2_SIZE)
        canvas.square(MET2, x, y, PAD)
        canvas.square(VIA1, x, y, VIA1_SIZE)
        canvas.box(MET1, x - RISER_END, y - RISER_WIDTH // 2, self.exit_x + SHIELD_WIDTH // 2, y + RISER_WIDTH // 2)


class Builder:
    # Places and wires one carry detector

    def __init__(self, circuit, device_folder):
        self.circuit = circuit
        self.ports = list(circuit["ports"])
        self.floating = list(circuit["floating"])
        if len(self.floating) != 2:
            raise LayoutError("expected two floating nets, found %d" % len(self.floating))
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.canvas = Canvas(self.layout, self.layout.create_cell(circuit["cell"]))
        self.top = Channel("top", False)
        self.mid = Channel("middle", True)
        self.bottom = Channel("bottom", True)
        self.channels = (self.top, self.mid, self.bottom)
        self.load(device_folder)

    def load(self, folder):
        # Read each device cell once and make one device per finger
        cells = {}
        self.devices = []
        for transistor in self.circuit["transistors"]:
            fingers = int(transistor["nf"])
            name = cell_name(transistor["model"], grid_nm(transistor["w"] / fingers) / 1000.0, transistor["l"])
            if name not in cells:
                cells[name] = TransistorCell(self.layout, load_cell(self.layout, os.path.join(folder, name + ".gds")))
            self.devices += [Device(transistor, cells[name]) for _ in range(fingers)]
        spec = self.circuit["unit_capacitor"]
        name = cell_name(spec["model"], spec["w"], spec["l"])
        self.unit = UnitCell(self.layout, load_cell(self.layout, os.path.join(folder, name + ".gds")))

    def build_arrays(self):
        groups = {}
        for capacitor in self.circuit["capacitors"]:
            groups.setdefault(capacitor["group"], []).append(capacitor)
        self.arrays = []
        for net in self.floating:
            owners = [g for g, members in groups.items() if all(c["top"] == net for c in members)]
            if len(owners) != 1:
                raise LayoutError("floating net %s must own exactly one capacitor group" % net)
            self.arrays.append(Array(owners[0], groups[owners[0]], self.unit, self.ports))
        self.arrays[1].outer_left = False
        for array in self.arrays:
            print("place: %s has %d x %d units in a dummy ring" % (array.name, array.rows, array.columns))

    def order_columns(self):
        groups = {}
        for device in self.devices:
            groups.setdefault(device.transistor["group"], []).append(device)
        owners = []
        for net in self.floating:
            owner = [name for name, members in groups.items()
                     if any(net in (d.transistor["g"], d.transistor["d"], d.transistor["s"]) for d in members)]
            if len(owner) != 1:
                raise LayoutError("floating net %s must belong to exactly one transistor group" % net)
            owners.append(owner[0])
        floating = set(self.floating)
        sides = []
        for owner, array in zip(owners, self.arrays):
            nets = set().union(*(column_nets(c) for c in pair_columns(groups[owner], floating)))
            sides.append((nets | set(array.down_nets)) - {"vdd", "vss"})
        shared = []
        for name in groups:
            if name not in owners:
                shared += pair_columns(groups[name], floating)
        self.columns = (order_detector(pair_columns(groups[owners[0]], floating), self.floating[0], True)
                        + order_shared(shared, sides[0], sides[1])
                        + order_detector(pair_columns(groups[owners[1]], floating), self.floating[1], False))

    def place_columns(self):
        # Place columns left to right between the two arrays
        left, right = self.arrays
        outer = max(len(array.row_nets) for array in self.arrays) * TRUNK_PITCH + OUTER_MARGIN
        left.x = outer
        self.block_left = left.x + left.exit_x + SHIELD_WIDTH // 2 + BLOCK_SPACE
        x = self.block_left
        for column in self.columns:
            members = [d for d in (column["p"], column["n"]) if d is not None]
            width = max(d.geometry.width for d in members)
            for device in members:
                device.x = x + width // 2 - device.geometry.boundary.center().x
            column["x0"] = x
            x += width + RING_GAP
        self.block_right = x - RING_GAP
        right.x = self.block_right + BLOCK_SPACE + SHIELD_WIDTH // 2 + right.exit_x
        self.p_devices = [c["p"] for c in self.columns if c["p"] is not None]
        self.n_devices = [c["n"] for c in self.columns if c["n"] is not None]

    def orient(self):
        # Face gates or switch stubs to the middle channel
        # A switch puts its floating-gate stub on the side of its array.
        middle = (self.block_left + self.block_right) / 2
        for column in self.columns:
            for device in (column["p"], column["n"]):
                if device is None:
                    continue
                transistor = device.transistor
                if column["kind"] == "gate":
                    device.mirror = device.is_p
                    device.left_net, device.right_net = transistor["s"], transistor["d"]
                    continue
                device.mirror = not device.is_p
                fg = transistor["d"] if transistor["d"] in self.floating else transistor["s"]
                other = transistor["s"] if fg == transistor["d"] else transistor["d"]
                if column["x0"] < middle:
                    device.left_net, device.right_net = fg, other
                else:
                    device.left_net, device.right_net = other, fg

    def collect_pins(self):
        # Device risers: gate to one channel, stubs to the other
        for device in self.p_devices + self.n_devices:
            gate_faces_middle = device.mirror if device.is_p else not device.mirror
            outer = self.top if device.is_p else self.bottom
            gate_channel, stub_channel = (self.mid, outer) if gate_faces_middle else (outer, self.mid)
            geometry = device.geometry
            pins = [(gate_channel, device.transistor["g"], geometry.gate)]
            pins += list(zip((stub_channel, stub_channel), (device.left_net, device.right_net), geometry.stubs))
            for channel, net, box in pins:
                from_above = channel is self.bottom or (channel is self.mid and device.is_p)
                start = (lambda d, y: lambda: d.to_y(y))(device, box.center().y)
                channel.pins.append(Pin(net, device.x + box.center().x, from_above, start))

        # Ring ties at the far corner of every device and at the row's end
        self.ties = []
        for row, channel, net in ((self.p_devices, self.top, "vdd"), (self.n_devices, self.bottom, "vss")):
            corners = [(d, d.bounds()[0]) for d in row] + [(row[-1], row[-1].bounds()[2])]
            for device, x in corners:
                below = channel is self.bottom
                ring_y = (lambda d, b: lambda: d.bounds()[1] if b else d.bounds()[3])(device, below)
                inset = (MCON_SIZE // 2 + MCON_END) * (1 if below else -1)
                start = (lambda ring, inset: lambda: ring() + inset)(ring_y, inset)
                channel.pins.append(Pin(net, x, below, start))
                self.ties.append((snap(x), ring_y))

        # Array risers, and extents for the shield drop and the floating gates
        for array in self.arrays:
            for net in array.row_nets:
                start = (lambda a, n: lambda: a.y + a.line_y(0, n) - RISER_END)(array, net)
                self.top.pins.append(Pin(net, array.global_x(array.trunk_x[net]), False, start))
                self.top.outer.add(net)
            for net, x, y in array.down_points():
                start = (lambda a, y: lambda: a.y + y + RISER_END)(array, y)
                self.bottom.pins.append(Pin(net, array.global_x(x), True, start))
                self.bottom.outer.add(net)
            self.bottom.extents.setdefault("vss", []).append(array.global_x(array.exit_x))
            self.mid.extents.setdefault(array.top_net, []).append(array.global_x(array.exit_x))

    def choose_trunks(self):
        # Join channels of one net by a met3 trunk, away from the floating gates
        keep_out = []
        for array in self.arrays:
            xs = [p.x for p in self.mid.pins if p.net == array.top_net] + [array.global_x(array.exit_x)]
            keep_out.append((min(xs) - TRUNK_KEEP_OUT, max(xs) + TRUNK_KEEP_OUT))
        present_in = {channel.name: set(channel.nets()) for channel in self.channels}
        self.trunks = {}
        used = []
        for net in sorted(set().union(*present_in.values())):
            channels = [c for c in self.channels if net in present_in[c.name]]
            if len(channels) < 2:
                continue
            if net in self.floating:
                raise LayoutError("floating net %s would need a trunk" % net)
            xs = sorted(p.x for c in channels for p in c.pins if p.net == net)
            wanted = xs[len(xs) // 2]
            candidates = [x for x in range(self.block_left + TRUNK_PITCH, self.block_right - TRUNK_PITCH // 2, TRUNK_PITCH // 2)
                          if all(not low <= x <= high for low, high in keep_out)
                          and all(abs(x - other) >= TRUNK_PITCH for other in used)]
            if not candidates:
                raise LayoutError("no room for the trunk of %s" % net)
            x = min(candidates, key=lambda c: (abs(c - wanted), c))
            used.append(x)
            self.trunks[net] = (x, channels)
            for channel in channels:
                channel.extents.setdefault(net, []).append(x)

    def stack(self):
        # Stack the bottom channel, n row, middle channel, p row and top channel
        for channel in self.channels:
            channel.assign()
            print("place: %s channel has %d tracks" % (channel.name, channel.row_count))
        self.bottom.y0 = 0
        self.bottom.y1 = self.bottom.height()
        self.mid.y0 = self.bottom.y1 + max(d.geometry.height for d in self.n_devices)
        for device in self.n_devices:
            box = device.geometry.boundary
            device.y = self.mid.y0 + box.bottom if device.mirror else self.mid.y0 - box.top
        self.mid.y1 = self.mid.y0 + self.mid.height()
        for device in self.p_devices:
            box = device.geometry.boundary
            device.y = self.mid.y1 + box.top if device.mirror else self.mid.y1 - box.bottom
        self.top.y0 = self.mid.y1 + max(d.geometry.height for d in self.p_devices)
        self.top.y1 = self.top.y0 + self.top.height()

        # Level each array's exit with its track, clear of the outer tracks below
        outer_bottom = max([self.bottom.track_y(n) + TRACK_WIDTH // 2 for n in self.bottom.outer] or [0])
        for array in self.arrays:
            wanted = self.mid.track_y(array.top_net) - array.gap_y()
            array.y = max(wanted, outer_bottom + TRACK_GAP - array.lowest_met2(), 0)

        # Raise the outer top tracks over the exits
        def blocked():
            return any(self.top.track_y(net) - TRACK_WIDTH // 2 < array.y + array.gap_y() + EXIT_PAD // 2 + TRACK_GAP
                       for array in self.arrays for net in self.top.outer)
        while blocked():
            self.top.add_outer_row()
            self.top.y1 = self.top.y0 + self.top.height()

    def draw_devices(self):
        canvas = self.canvas
        for device in self.devices:
            canvas.place(device.geometry.cell, device.x, device.y, device.mirror)

        # Merge neighbouring guard rings across their gaps
        for row, layers in ((self.n_devices, (TAP, LI, PSDM)), (self.p_devices, (TAP, LI, NSDM))):
            for left, right in zip(row, row[1:]):
                lx0, ly0, lx1, ly1 = left.bounds()
                rx0, ry0, rx1, ry1 = right.bounds()
                y0, y1 = max(ly0, ry0) - RING_HALF, min(ly1, ry1) + RING_HALF
                for spec in layers:
                    grow = IMPLANT_MARGIN if spec in (PSDM, NSDM) else 0
                    canvas.box(spec, lx1 - RING_HALF - grow, y0 - grow, rx0 + RING_HALF + grow, y1 + grow)

        # Cover the p row with one n-well
        bounds = [d.bounds() for d in self.p_devices]
        canvas.box(NWELL, min(b[0] for b in bounds) - WELL_MARGIN, min(b[1] for b in bounds) - WELL_MARGIN,
                   max(b[2] for b in bounds) + WELL_MARGIN, max(b[3] for b in bounds) + WELL_MARGIN)

    def riser(self, channel, net, x, y_from):
        y = channel.track_y(net)
        low, high = (y - RISER_END, y_from) if y < y_from else (y_from, y + RISER_END)
        self.canvas.box(MET1, x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high)
        self.canvas.square(VIA1, x, y, VIA1_SIZE)

    def draw_wiring(self):
        canvas = self.canvas

        # Draw risers, with an mcon where a riser ties a guard ring
        for channel in self.channels:
            for pin in channel.pins:
                self.riser(channel, pin.net, pin.x, pin.start())
        for x, ring_y in self.ties:
            canvas.square(MCON, x, ring_y(), MCON_SIZE)

        # Draw tracks and trunks
        for channel in self.channels:
            for net in channel.nets():
                low, high = channel.span(net)
                y = channel.track_y(net)
                canvas.box(MET2, low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)
        for net, (x, channels) in sorted(self.trunks.items()):
            ys = [channel.track_y(net) for channel in channels]
            canvas.box(MET3, x - TRUNK_WIDTH // 2, min(ys) - PAD // 2, x + TRUNK_WIDTH // 2, max(ys) + PAD // 2)
            for y in ys:
                canvas.square(VIA2, x, y, VIA2_SIZE)

    def draw_arrays(self):
        for array in self.arrays:
            mirror = db.Trans.R0 if array.outer_left else db.Trans.M90
            self.canvas.transform = db.Trans(mirror, array.x, array.y)
            array.draw(self.canvas)
        self.canvas.transform = db.Trans()

    def draw_floating_gates(self):
        canvas = self.canvas
        for array in self.arrays:
            net = array.top_net
            x = array.global_x(array.exit_x)
            y_exit = array.y + array.gap_y()
            y_track = self.mid.track_y(net)
            y_vss = self.bottom.track_y("vss")

            # Drop from the spine to the middle channel on met2
            canvas.box(MET2, x - TRACK_WIDTH // 2, y_track, x + TRACK_WIDTH // 2, y_exit)

            # Shield the drop with a met1 strip down to the vss track
            canvas.box(MET1, x - SHIELD_WIDTH // 2, y_vss - RISER_END, x + SHIELD_WIDTH // 2,
                       max(y_exit, y_track) + EXIT_PAD // 2 + 100)
            canvas.square(VIA1, x, y_vss, VIA1_SIZE)

            # Shield the middle-channel wiring with li tied to the n-row ring and the strip
            xs = [p.x for p in self.mid.pins if p.net == net] + [x]
            canvas.box(LI, min(xs) - SHIELD_WIDTH // 2, self.mid.y0 - RING_HALF,
                       max(xs) + SHIELD_WIDTH // 2, self.mid.y1 - RING_HALF - LI_SPACE)
            canvas.square(MCON, x, y_track, MCON_SIZE)

    def label_ports(self):
        for net in self.ports:
            channel = next((c for c in (self.top, self.bottom, self.mid) if net in c.rows), None)
            if channel is None:
                raise LayoutError("port %s has no track" % net)
            low, high = channel.span(net)
            self.canvas.text(MET2_LABEL, net, (low + high) // 2, channel.track_y(net))

    def build(self):
        self.build_arrays()
        self.order_columns()
        self.place_columns()
        self.orient()
        self.collect_pins()
        self.choose_trunks()
        self.stack()
        self.draw_devices()
        self.draw_wiring()
        self.draw_arrays()
        self.draw_floating_gates()
        self.label_ports()


def main():
    parser = argparse.ArgumentParser(description="Place and wire the carry detector from its sized description.")
    parser.add_argument("circuit", help="sized circuit description (JSON)")
    parser.add_argument("devices", help="folder of device GDS files written by devices.tcl")
    parser.add_argument("output", help="GDS file to write")
    arguments = parser.parse_args()

    try:
        with open(arguments.circuit) as handle:
            circuit = json.load(handle)
        print("place: %s with %d transistors and %d capacitors"
              % (circuit["cell"], len(circuit["transistors"]), len(circuit["capacitors"])))
        builder = Builder(circuit, arguments.devices)
        builder.build()
    except (LayoutError, OSError, ValueError, KeyError) as problem:
        print("place: %s" % (problem if not isinstance(problem, KeyError) else "missing key %s" % problem),
              file=sys.stderr)
        return 1

    # Move the origin to the lower-left corner, report the size and write the layout
    cell = builder.canvas.cell
    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    box = cell.dbbox()
    print("place: %s is %.2f um x %.2f um, %.0f um2" % (circuit["cell"], box.width(), box.height(), box.area()))
    folder = os.path.dirname(os.path.abspath(arguments.output))
    os.makedirs(folder, exist_ok=True)
    builder.layout.write(arguments.output)
    print("place: wrote %s" % arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
