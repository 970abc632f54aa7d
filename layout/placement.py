# Placement pieces shared by the cells

import argparse
import json
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
from karsum.arrays import (  # noqa: E402
    PatternError, centroid_pattern, choose_grid, fill_pattern, middle_net, split_pattern)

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
LICON = (66, 44)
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
VIA_SPACE = 170          # via1 to via1
MET1_SPACE = 140
PLATE_HALF = 600         # half the height of the met2 plate under a met3 track
PLATE_HOLE = 340         # half a hole in the plate around a via stack, past met2 spacing
TIE_CLEARANCE = 500      # plate tie to the nearest riser centre
TIE_PAD = 320            # met1 under a plate tie, enclosing its via1 by 85 on every side
SCREEN_SPACE = 300       # met1 screen to a floating riser
MET3_LABEL = (70, 5)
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
LI_END = 20              # a terminal's li past its met1
UNIT_SPACE = 1200        # the kit generator's spacing between MIM units
LINE_OFFSETS = (-1000, -400, 200)
DOWN_OFFSET = 800
ROW_VIA_DX = 350         # from the capm edge, clear of capm by more than 100
DOWN_VIA_DX = 900
PLATE_STRIP = 600        # met4 joining top plates
SHIELD_WIDTH = 800
SPINE_SHIELD = 800       # met1 under the top-plate spine where it leaves the array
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


def open_ring(layout, geometry, side):
    # Copy a finger without the ring side that faces its channel
    # A floating-gate route must leave a p device over a vss shield, which the finger's
    # own vdd ring would cut, so that side of the ring is left out and the row's
    # n-well tap stays on the other three.
    name = "%s_open_%s" % (geometry.cell.name, side)
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        box = geometry.boundary
        far = 10 * (box.width() + box.height())
        sign = -1 if side == "bottom" else 1
        inner = box.bottom + RING_HALF if side == "bottom" else box.top - RING_HALF
        implant_x = box.right - RING_HALF - IMPLANT_MARGIN

        def beyond(y, half_width=far):
            return db.Region(db.Box(-half_width, min(y, sign * far), half_width, max(y, sign * far)))

        ring_implant = NSDM if layout.find_layer(*NWELL) is not None and not db.Region(
            geometry.cell.begin_shapes_rec(layout.find_layer(*NWELL))).is_empty() else PSDM
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            region = db.Region(geometry.cell.begin_shapes_rec(index))
            spec = (info.layer, info.datatype)
            if spec in (TAP, LI, LICON):
                region -= beyond(inner)
            elif spec == ring_implant:
                region -= beyond(inner - sign * IMPLANT_MARGIN, implant_x)
                region -= beyond(inner + sign * IMPLANT_MARGIN)
            cell.shapes(index).insert(region)
    return TransistorCell(layout, cell)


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

    def __init__(self, name, devices_above, banded=False):
        self.name = name
        self.devices_above = devices_above
        self.banded = banded
        self.plated = {}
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

    def band(self, net):
        # Nets reached only from the devices' side pack nearest them, so risers never cross
        # A plated net packs below the mixed nets, so that their risers from the far side
        # pass under its plate.
        if net in self.outer:
            return 4
        if net in self.plated:
            return 2
        if not self.banded:
            return 0
        sides = {pin.from_above == self.devices_above for pin in self.pins if pin.net == net}
        return {frozenset([True]): 0, frozenset([False]): 3}.get(frozenset(sides), 1)

    def assign(self):
        # Pack tracks left edge first, outer nets farthest from the devices
        ends = []
        for band in range(5):
            first = len(ends)
            nets = sorted((n for n in self.nets() if self.band(n) == band),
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
        self.clear_plates()
        self.check_risers()

    def clear_plates(self):
        # Give every plated track an empty row on each side for its plate
        for net in sorted(self.plated, key=lambda n: self.rows.get(n, -1), reverse=True):
            if net not in self.rows:
                continue
            row = self.rows[net]
            self.rows = {n: r + (r > row) + (r >= row) for n, r in self.rows.items()}
            self.row_count += 2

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
        return self.row_y(self.rows[net])

    def row_y(self, row):
        if self.devices_above:
            return self.y1 - CHANNEL_EDGE - row * TRACK_PITCH
        return self.y0 + CHANNEL_EDGE + row * TRACK_PITCH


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

        # Shield the spine on met1 from the ring of dummies to the floating-gate drop
        ring_edge = self.unit_centre(self.columns + 1, 0)[0] + unit.capm.right
        canvas.box(MET1, ring_edge, spine_y - SPINE_SHIELD // 2, self.exit_x, spine_y + SPINE_SHIELD // 2)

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



class Block:
    # Device rows between routing channels, shared by every cell

    def __init__(self, circuit, device_folder):
        self.circuit = circuit
        self.ports = list(circuit["ports"])
        self.floating = list(circuit.get("floating", []))
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.canvas = Canvas(self.layout, self.layout.create_cell(circuit["cell"]))
        self.channels = ()
        self.ties = []
        self.trunks = {}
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
        spec = self.circuit.get("unit_capacitor")
        self.unit = None
        if spec is not None and any(not c.get("w") for c in self.circuit.get("capacitors", [])):
            name = cell_name(spec["model"], spec["w"], spec["l"])
            path = os.path.join(folder, name + ".gds")
            if os.path.isfile(path):
                self.unit = UnitCell(self.layout, load_cell(self.layout, path))

    def add_ring_ties(self, row, channel, net):
        # Tie the ring at the far corner of every device and at the row's end
        corners = [(d, d.bounds()[0]) for d in row] + [(row[-1], row[-1].bounds()[2])]
        for device, x in corners:
            below = channel.devices_above
            ring_y = (lambda d, b: lambda: d.bounds()[1] if b else d.bounds()[3])(device, below)
            inset = (MCON_SIZE // 2 + MCON_END) * (1 if below else -1)
            start = (lambda ring, inset: lambda: ring() + inset)(ring_y, inset)
            channel.pins.append(Pin(net, x, below, start))
            self.ties.append((snap(x), ring_y))

    def open_floating_rings(self, devices):
        # Open the vdd ring of every p finger on a floating net toward its gate or stubs
        for device in devices:
            transistor = device.transistor
            gate = transistor["g"] in self.floating
            stubs = bool({transistor["d"], transistor["s"]} & set(self.floating))
            if not device.is_p or not (gate or stubs):
                continue
            if gate and stubs:
                raise LayoutError("%s has floating nets on both sides" % transistor["name"])

            # The gate contact is on the cell's top, and the stubs leave through its bottom
            device.geometry = open_ring(self.layout, device.geometry, "top" if gate else "bottom")

    def join_channels(self, keep_out, fixed=None):
        # Join the channels of each net by a met3 trunk near its pins' median, clear of keep_out
        present_in = {channel.name: set(channel.nets()) for channel in self.channels}
        self.trunks = {}
        used = []
        for net, x in sorted((fixed or {}).items()):
            channels = [c for c in self.channels if net in present_in[c.name]]
            used.append(x)
            self.trunks[net] = (x, channels)
            for channel in channels:
                channel.extents.setdefault(net, []).append(x)
        for net in sorted(set().union(*present_in.values())):
            channels = [c for c in self.channels if net in present_in[c.name]]
            if len(channels) < 2 or net in self.trunks:
                continue
            if net in self.floating:
                raise LayoutError("floating net %s would need a trunk" % net)
            xs = sorted(p.x for c in channels for p in c.pins if p.net == net)
            wanted = xs[len(xs) // 2]
            candidates = [x for x in range(self.block_left + TRUNK_PITCH, self.block_right - TRUNK_PITCH // 2,
                                           TRUNK_PITCH // 2)
                          if all(not low <= x <= high for low, high in keep_out)
                          and all(abs(x - other) >= TRUNK_PITCH for other in used)]
            if not candidates:
                raise LayoutError("no room for the trunk of %s" % net)
            x = min(candidates, key=lambda c: (abs(c - wanted), c))
            used.append(x)
            self.trunks[net] = (x, channels)
            for channel in channels:
                channel.extents.setdefault(net, []).append(x)

    def assign_channels(self):
        for channel in self.channels:
            channel.assign()
            print("place: %s channel has %d tracks" % (channel.name, channel.row_count))

    @staticmethod
    def hang_row(row, y):
        # Seat every finger with its boundary's top edge at y
        for device in row:
            box = device.geometry.boundary
            device.y = y + box.bottom if device.mirror else y - box.top

    @staticmethod
    def stand_row(row, y):
        # Seat every finger with its boundary's bottom edge at y
        for device in row:
            box = device.geometry.boundary
            device.y = y + box.top if device.mirror else y - box.bottom

    def draw_row(self, row, is_p, breaks=()):
        # Place the fingers and merge neighbouring guard rings across their gaps
        # A finger listed in breaks keeps its ring apart from the one on its left.
        canvas = self.canvas
        for device in row:
            canvas.place(device.geometry.cell, device.x, device.y, device.mirror)
        layers = (TAP, LI, NSDM) if is_p else (TAP, LI, PSDM)
        for left, right in zip(row, row[1:]):
            if right in breaks:
                continue
            lx0, ly0, lx1, ly1 = left.bounds()
            rx0, ry0, rx1, ry1 = right.bounds()
            y0, y1 = max(ly0, ry0) - RING_HALF, min(ly1, ry1) + RING_HALF
            for spec in layers:
                grow = IMPLANT_MARGIN if spec in (PSDM, NSDM) else 0
                canvas.box(spec, lx1 - RING_HALF - grow, y0 - grow, rx0 + RING_HALF + grow, y1 + grow)

        # Cover a p row with one n-well
        if is_p:
            bounds = [d.bounds() for d in row]
            canvas.box(NWELL, min(b[0] for b in bounds) - WELL_MARGIN, min(b[1] for b in bounds) - WELL_MARGIN,
                       max(b[2] for b in bounds) + WELL_MARGIN, max(b[3] for b in bounds) + WELL_MARGIN)

    def riser(self, channel, net, x, y_from, landed=None):
        y = channel.track_y(net)
        low, high = (y - RISER_END, y_from) if y < y_from else (y_from, y + RISER_END)
        self.canvas.box(MET1, x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high)

        # Fill the gap to a same-net riser closer than met1 spacing, where the two run side by side
        landed = [] if landed is None else landed
        for other, other_low, other_high in landed:
            if RISER_WIDTH <= abs(other - x) < RISER_WIDTH + MET1_SPACE:
                self.canvas.box(MET1, min(other, x), max(low, other_low), max(other, x), min(high, other_high))

        # Share the via of a same-net riser too close for a second one
        if all(abs(other - x) >= VIA1_SIZE + VIA_SPACE for other, _, _ in landed):
            self.canvas.square(VIA1, x, y, VIA1_SIZE)
        landed.append((x, low, high))

    def draw_wiring(self):
        canvas = self.canvas

        # Draw risers, with an mcon where a riser ties a guard ring
        for channel in self.channels:
            landed = {}
            for pin in channel.pins:
                self.riser(channel, pin.net, pin.x, pin.start(), landed.setdefault(pin.net, []))
        for x, ring_y in self.ties:
            canvas.square(MCON, x, ring_y(), MCON_SIZE)

        # Draw tracks and trunks
        for channel in self.channels:
            for net in channel.nets():
                low, high = channel.span(net)
                y = channel.track_y(net)
                canvas.box(MET3 if net in channel.plated else MET2, low, y - TRACK_WIDTH // 2,
                           high, y + TRACK_WIDTH // 2)
        for channel in self.channels:
            for net, plate_net in sorted(channel.plated.items()):
                if net in channel.rows:
                    self.draw_plate(channel, net)
        for net, (x, channels) in sorted(self.trunks.items()):
            ys = [channel.track_y(net) for channel in channels]
            canvas.box(MET3, x - TRUNK_WIDTH // 2, min(ys) - PAD // 2, x + TRUNK_WIDTH // 2, max(ys) + PAD // 2)
            for y in ys:
                canvas.square(VIA2, x, y, VIA2_SIZE)

    def shield_channel(self, channel, devices):
        # Lay li tied to the lower row's rings under the channel's floating-gate wiring
        xs = [p.x for p in channel.pins if p.net in self.floating]
        self.canvas.box(LI, min(xs) - SHIELD_WIDTH // 2, channel.y0 - RING_HALF,
                        max(xs) + SHIELD_WIDTH // 2, channel.y1 - RING_HALF - LI_SPACE)
        self.shield_risers(channel, devices)

    def shield_risers(self, channel, devices):
        canvas = self.canvas
        low, high = channel.y0 - RING_HALF, channel.y1 - RING_HALF - LI_SPACE

        # Carry it under each floating riser to the kit's li spacing from the terminal
        # The generators draw a terminal's li up to 20 nm past its met1.
        for device in devices:
            geometry = device.geometry
            terminals = [(device.transistor["g"], geometry.gate)]
            terminals += list(zip((device.left_net, device.right_net), geometry.stubs))
            below = device.bounds()[3] <= channel.y0
            for net, box in terminals:
                if net not in self.floating:
                    continue
                x = device.x + box.center().x
                x0 = min(device.x + box.left - LI_END, x - RISER_WIDTH // 2)
                x1 = max(device.x + box.right + LI_END, x + RISER_WIDTH // 2)
                y0, y1 = sorted((device.to_y(box.bottom), device.to_y(box.top)))
                if below and y1 + LI_END + LI_SPACE < low:
                    canvas.box(LI, x0, y1 + LI_END + LI_SPACE, x1, low + RING_HALF)
                elif not below and y0 - LI_END - LI_SPACE > high:
                    canvas.box(LI, x0, high - RING_HALF, x1, y0 - LI_END - LI_SPACE)

    def draw_plate(self, channel, net):
        # Lift a track to met3 over a met2 plate, so that risers crossing under it are shielded
        canvas = self.canvas
        y = channel.track_y(net)
        low, high = channel.span(net)
        stacks = []
        for x in sorted({pin.x for pin in channel.pins if pin.net == net}):
            if stacks and x - stacks[-1] < PAD + VIA_SPACE:
                canvas.box(MET2, stacks[-1], y - PAD // 2, x + PAD // 2, y + PAD // 2)
                continue
            stacks.append(x)
        for pin in channel.pins:
            if pin.net != net or pin.from_above != channel.devices_above:
                continue
            for other in self.floating:
                if other != net and other in channel.rows and channel.span(other)[0] <= pin.x <= channel.span(other)[1]:
                    raise LayoutError("%s channel: a riser of %s would cross %s" % (channel.name, net, other))
        plate = db.Region(db.Box(snap(low), y - PLATE_HALF, snap(high), y + PLATE_HALF))
        for x in stacks:
            canvas.square(MET2, x, y, PAD)
            canvas.square(VIA2, x, y, VIA2_SIZE)
            canvas.square(MET3, x, y, PAD)
            plate -= db.Region(db.Box(x - PLATE_HOLE, y - PLATE_HOLE, x + PLATE_HOLE, y + PLATE_HOLE))
        for x in {pin.x for pin in channel.pins if pin.net == net}:
            plate -= db.Region(db.Box(x - PLATE_HOLE, y - PLATE_HOLE, x + PLATE_HOLE, y + PLATE_HOLE))
        for polygon in plate.each():
            self.canvas.cell.shapes(canvas.layer(MET2)).insert(polygon)

        # Tie every piece of the plate down to the li shield clear of the risers
        for polygon in plate.each():
            box = polygon.bbox()
            free = [x for x in range(box.left + TIE_PAD, box.right - TIE_PAD + 1, GRID * 10)
                    if all(abs(x - pin.x) >= TIE_CLEARANCE for pin in channel.pins)]
            if not free:
                raise LayoutError("%s channel: no room to tie the plate under %s" % (channel.name, net))
            for x in sorted({free[0], free[-1]}):
                canvas.square(VIA1, x, y, VIA1_SIZE)
                canvas.square(MET1, x, y, TIE_PAD)
                canvas.square(MCON, x, y, MCON_SIZE)

    def screen_risers(self, channel):
        # Put a vss met1 strip between neighbouring risers of two floating nets
        # The li shield lies under them, but nothing on met1 would stop their sidewall coupling.
        canvas = self.canvas
        pins = sorted(channel.pins, key=lambda pin: pin.x)
        for left, right in zip(pins, pins[1:]):
            if (left.net not in self.floating or right.net not in self.floating or left.net == right.net
                    or left.from_above != right.from_above):
                continue
            x = (left.x + right.x) // 2
            if right.x - left.x < 2 * (RISER_WIDTH + SCREEN_SPACE):
                raise LayoutError("%s channel: no room for a screen between %s and %s at x = %.3f um"
                                  % (channel.name, left.net, right.net, x / 1000))
            ys = [channel.track_y(left.net), channel.track_y(right.net)]
            if left.from_above:
                low, high = min(ys) - RISER_END, channel.y1
            else:
                low, high = channel.y0, max(ys) + RISER_END
            canvas.box(MET1, x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high)
            canvas.square(MCON, x, channel.y0 + MCON_SIZE if not left.from_above else channel.y1 - 2 * MCON_SIZE - LI_SPACE,
                          MCON_SIZE)

    def label_net(self, net, channels):
        # Label a net at the middle of its first track
        channel = next((c for c in channels if net in c.rows), None)
        if channel is None:
            raise LayoutError("net %s has no track" % net)
        low, high = channel.span(net)
        layer = MET3_LABEL if net in channel.plated else MET2_LABEL
        self.canvas.text(layer, net, (low + high) // 2, channel.track_y(net))


def run(builder_class, description):
    # Build one cell from its sized JSON and write its GDS
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("circuit", help="sized circuit description (JSON)")
    parser.add_argument("devices", help="folder of device GDS files written by devices.tcl")
    parser.add_argument("output", help="GDS file to write")
    arguments = parser.parse_args()

    try:
        with open(arguments.circuit) as handle:
            circuit = json.load(handle)
        print("place: %s with %d transistors and %d capacitors"
              % (circuit["cell"], len(circuit["transistors"]), len(circuit["capacitors"])))
        builder = builder_class(circuit, arguments.devices)
        builder.build()
    except (LayoutError, OSError, ValueError) as problem:
        print("place: %s" % problem, file=sys.stderr)
        return 1
    except KeyError as problem:
        print("place: missing key %s in %s" % (problem, arguments.circuit), file=sys.stderr)
        return 1
    except (TypeError, AttributeError) as problem:
        print("place: a value of the wrong type in %s (%s)" % (arguments.circuit, problem), file=sys.stderr)
        return 1

    # Drop device cells left unused, move the origin to the lower-left corner and write the layout
    cell = builder.canvas.cell
    for other in [c.cell_index() for c in builder.layout.top_cells() if c.cell_index() != cell.cell_index()]:
        builder.layout.delete_cell_rec(other)
    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    box = cell.dbbox()
    print("place: %s is %.2f um x %.2f um, %.0f um2" % (circuit["cell"], box.width(), box.height(), box.area()))
    folder = os.path.dirname(os.path.abspath(arguments.output))
    os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    builder.layout.write(arguments.output, options)
    print("place: wrote %s" % arguments.output)
    return 0
