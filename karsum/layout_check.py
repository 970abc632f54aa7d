"""Capacitor-array, guard-ring and shield layout checks."""

import sys
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from karsum.errors import Parser, UsageError

# Drawn layers (GDS layer, datatype)
DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "psdm": (94, 20),
}

# Label layers and the metal that each names
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# Shield levels, lowest first, with their conducting layers, and the levels that carry routing
LEVELS = {
    "diffusion": ["tap", "n_diffusion", "p_diffusion"],
    "poly": ["poly_con"],
    "li": ["li"],
    "met1": ["met1"],
    "met2": ["met2"],
    "met3": ["met3"],
    "capm": ["capm"],
    "met4": ["met4"],
}
ROUTING = ["poly", "li", "met1", "met2", "met3", "met4"]

# Distances in um
CLUSTER_GROWTH = 2.0
GATE_REACH = 1.0
TERMINAL_MARGIN = 0.2

# Common-centroid limits in unit pitches
GROUP_REACH = Fraction(1, 4)
SINGLE_REACH = Fraction(3, 2)


class CheckError(Exception):
    pass


def box_text(box, dbu):
    return "(%.3f, %.3f; %.3f, %.3f) um" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def point_text(point, dbu):
    return "(%.3f, %.3f)" % (point.x * dbu, point.y * dbu)


def load_top(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError("GDS file %s does not exist" % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise CheckError("GDS file %s cannot be read: %s" % (path, str(problem).split(" in Layout.read")[0]))

    # Pick the top cell
    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise CheckError("GDS file %s has no cell %s" % (path, cell_name))
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError("GDS file %s has no top cell" % path)
        if len(tops) > 1:
            raise CheckError("GDS file %s has %d top cells (%s), name one with --cell"
                             % (path, len(tops), ", ".join(sorted(cell.name for cell in tops))))
        top = tops[0]

    # Keep only the top cell's own labels, then flatten
    # Labels inside device cells would otherwise name nets after flattening.
    label_layers = [layout.layer(*spec) for spec in LABELS.values()]
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in label_layers:
                cell.shapes(index).clear(db.Shapes.STexts)
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


class Transistor:
    # One extracted finger

    def __init__(self, kind, gate, source, drain, gate_region, diffusion):
        self.kind = kind
        self.gate = gate
        self.source = source
        self.drain = drain
        self.gate_region = gate_region
        self.diffusion = diffusion
        self.centre = gate_region.bbox().center()

    def nets(self):
        return (self.gate, self.source, self.drain)


class Extraction:
    # Nets and fingers of a flat top cell traced from its labels

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n
        drawn = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in DRAWN.items()}
        self.drawn = drawn

        # Derive conducting layers
        # Only the poly-resistor id layer is removed from poly. The rpm implant also covers
        # the resistor's contact heads, so removing it would open both ends.
        poly = drawn["poly"] - drawn["poly_res"]
        gate = drawn["poly"] & drawn["diff"]
        source_drain = drawn["diff"] - drawn["poly"]
        n_diffusion = source_drain - drawn["nwell"]
        p_diffusion = source_drain & drawn["nwell"]
        via3_plate = drawn["via3"] & drawn["capm"]
        via3_metal = drawn["via3"] - drawn["capm"]
        derived = {"poly_con": poly, "n_diffusion": n_diffusion, "p_diffusion": p_diffusion,
                   "via3_plate": via3_plate, "via3_metal": via3_metal}
        for name, region in derived.items():
            l2n.register(region, name)
        self.conductors = dict(drawn)
        self.conductors.update(derived)

        # Connect the stack
        for region in (poly, n_diffusion, p_diffusion, drawn["tap"], drawn["licon"], drawn["li"],
                       drawn["mcon"], drawn["met1"], drawn["via1"], drawn["met2"], drawn["via2"],
                       drawn["met3"], via3_metal, via3_plate, drawn["met4"], drawn["capm"]):
            l2n.connect(region)
        pairs = [
            (drawn["licon"], poly), (drawn["licon"], n_diffusion), (drawn["licon"], p_diffusion),
            (drawn["licon"], drawn["tap"]), (drawn["licon"], drawn["li"]),
            (drawn["li"], drawn["mcon"]), (drawn["mcon"], drawn["met1"]),
            (drawn["met1"], drawn["via1"]), (drawn["via1"], drawn["met2"]),
            (drawn["met2"], drawn["via2"]), (drawn["via2"], drawn["met3"]),
            (drawn["met3"], via3_metal), (via3_metal, drawn["met4"]),
            (drawn["capm"], via3_plate), (via3_plate, drawn["met4"]),
        ]
        for first, second in pairs:
            l2n.connect(first, second)

        # Attach labels to their metals
        self.label_layers = []
        for metal, spec in LABELS.items():
            texts = l2n.make_text_layer(layout.layer(*spec), metal + "_label")
            l2n.connect(drawn[metal], texts)
            self.label_layers.append(texts)

        # Extract fingers, n outside the n-well and p inside
        n_gate = gate - drawn["nwell"]
        p_gate = gate & drawn["nwell"]
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NFET"), {"SD": n_diffusion, "G": n_gate, "P": poly})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PFET"), {"SD": p_diffusion, "G": p_gate, "P": poly})
        l2n.extract_netlist()
        errors = [entry.message for entry in l2n.each_log_entry() if entry.severity == db.Severity.Error]
        if errors:
            raise CheckError("extraction of %s failed: %s" % (cell.name, "; ".join(errors)))
        self.circuit = l2n.netlist().top_circuit()
        if self.circuit is None:
            raise CheckError("cell %s holds no nets" % cell.name)

        # Name nets from their labels
        self.names = {}
        for net in self.circuit.each_net():
            names = set()
            for texts in self.label_layers:
                names |= {text.string for text in l2n.texts_of_net(net, l2n.layer_index(texts), True).each()}
            self.names[net.cluster_id] = names
        self.transistors = [self.transistor(device) for device in self.circuit.each_device()]

    def transistor(self, device):
        kind = "n" if device.device_class().name == "NFET" else "p"
        nets = {}
        shapes = db.Region()
        gate_region = db.Region()
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net
            reference = next(ref for ref in net.each_terminal()
                             if ref.device().id() == device.id() and ref.terminal_id() == terminal.id())
            for region in self.l2n.shapes_of_terminal(reference).values():
                shapes += region
                if terminal.name == "G":
                    gate_region += region
        return Transistor(kind, nets["G"], nets["S"], nets["D"], gate_region.merged(), shapes.merged())

    def net_names(self, net):
        return self.names[net.cluster_id]

    def net_title(self, net):
        names = sorted(self.net_names(net))
        return ",".join(names) if names else "an unlabelled net"

    def nets_named(self, name):
        nets = [net for net in self.circuit.each_net() if name in self.net_names(net)]
        if not nets:
            raise CheckError("net %s has no label on li or metal in cell %s" % (name, self.cell.name))
        return nets

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.conductors[layer], True)

    def flat(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*DRAWN[layer])))

    def to_dbu(self, value):
        return int(round(value / self.dbu))


def is_in(nets, net):
    return any(net.cluster_id == other.cluster_id for other in nets)


# Guard ring

class Ring:
    # One merged p+ tap polygon, its hull and what the hull holds

    def __init__(self, polygon, nets, wanted, others, bodies):
        self.box = polygon.bbox()
        self.nets = nets
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        self.held = [t for t in wanted if (t.gate_region - hull).is_empty()]
        self.extra = [t for t in others if not (t.gate_region & hull).is_empty()]
        self.bodies = [(kind, body) for kind, body in bodies if not (db.Region(body) & hull).is_empty()]

    def intruders(self):
        return len(self.extra) + len(self.bodies)


def by_position(fingers):
    return sorted(fingers, key=lambda t: (t.centre.x, t.centre.y))


def guard_ring(extraction, inputs, ground):
    dbu = extraction.dbu
    notes = []
    ground_nets = extraction.nets_named(ground)
    input_nets = {name: extraction.nets_named(name) for name in inputs}
    n_fingers = by_position(t for t in extraction.transistors if t.kind == "n")

    # Find the input fingers and the nets of the pair
    pair = []
    for name, nets in input_nets.items():
        fingers = [t for t in n_fingers if is_in(nets, t.gate)]
        if not fingers:
            raise CheckError("no nfet has its gate on %s" % name)
        notes.append("%d input fingers with gate %s" % (len(fingers), name))
        pair += fingers
    pair = by_position(pair)
    pair_nets = [net for finger in pair for net in finger.nets()]

    # Find the dummy fingers
    dummies = [t for t in n_fingers if t not in pair and is_in(ground_nets, t.gate)
               and all(is_in(pair_nets, net) or is_in(ground_nets, net) for net in (t.source, t.drain))]
    notes.append("%d dummy fingers with gate, source and drain on the pair's nets or %s" % (len(dummies), ground))
    others = by_position(t for t in extraction.transistors if t not in pair and t not in dummies)

    # Collect resistor bodies and MIM top plates
    bodies = [("poly resistor body", body)
              for body in (extraction.flat("poly") & extraction.flat("poly_res")).merged().each()]
    bodies += [("MIM top plate", body) for body in extraction.flat("capm").merged().each()]

    # Collect rings of p+ substrate tap outside the n-well
    taps = [(net, extraction.shapes(net, "tap")) for net in extraction.circuit.each_net()]
    taps = [(net, region) for net, region in taps if not region.is_empty()]
    substrate_tap = (extraction.flat("tap") & extraction.flat("psdm")) - extraction.flat("nwell")
    rings = []
    for polygon in substrate_tap.merged().each():
        nets = [net for net, region in taps if not (region & db.Region(polygon)).is_empty()]
        rings.append(Ring(polygon, nets, pair + dummies, others, bodies))
    if not rings:
        return notes, ["no p+ substrate tap outside the n-well, so no ring encloses the input fingers"]

    def on_ground(ring):
        return len(ring.nets) == 1 and extraction.net_names(ring.nets[0]) == {ground}

    def inputs_held(ring):
        return sum(1 for t in ring.held if t in pair)

    # Rank rings by inputs held, dummies held, tie to ground and fewest intruders, then by position
    def rank(ring):
        return (-inputs_held(ring), -len(ring.held), not on_ground(ring), ring.intruders(),
                ring.box.left, ring.box.bottom, ring.box.right, ring.box.top)

    rings.sort(key=rank)
    best = rings[0]
    notes.append("%d p+ tap rings, best at %s" % (len(rings), box_text(best.box, dbu)))
    if len(best.held) == len(pair) + len(dummies) and on_ground(best) and best.intruders() == 0:
        notes.append("ring on %s holds %d input and %d dummy fingers and no other device"
                     % (ground, len(pair), len(dummies)))
        return notes, []

    # Say why the best ring fails
    findings = []
    if inputs_held(best) == 0:
        findings.append("ring not closed: no ring encloses an input finger")
    elif not on_ground(best):
        titles = sorted(extraction.net_title(net) for net in best.nets)
        findings.append("ring at %s on net %s, not %s" % (box_text(best.box, dbu), " and ".join(titles), ground))
    for finger in pair + dummies:
        if finger in best.held:
            continue
        what = "input finger with gate %s" % extraction.net_title(finger.gate) if finger in pair else "dummy finger"
        place = "the best ring" if any(finger in ring.held for ring in rings) else "every ring"
        findings.append("%s at %s outside %s" % (what, point_text(finger.centre, dbu), place))
    if inputs_held(best):
        for finger in best.extra:
            findings.append("device with gate %s at %s inside the ring"
                            % (extraction.net_title(finger.gate), point_text(finger.centre, dbu)))
        for kind, body in best.bodies:
            findings.append("%s at %s inside the ring" % (kind, box_text(body.bbox(), dbu)))
    return notes, findings


# Shield

def exempt_regions(extraction, floating_nets):
    # Bound each capacitor array
    capm = extraction.flat("capm")
    exempt = db.Region()
    for cluster in capm.sized(extraction.to_dbu(CLUSTER_GROWTH)).merged().each():
        exempt.insert(capm.interacting(db.Region(cluster)).bbox())

    # Cover the fingers that touch a floating net
    reach = extraction.to_dbu(GATE_REACH)
    margin = extraction.to_dbu(TERMINAL_MARGIN)
    for finger in extraction.transistors:
        if not any(is_in(floating_nets, net) for net in finger.nets()):
            continue
        gate_poly = extraction.shapes(finger.gate, "poly_con") & finger.diffusion.sized(reach)
        exempt += (finger.diffusion + gate_poly).merged().sized(margin)
    return exempt.merged()


def shield(extraction, floating, ground):
    dbu = extraction.dbu
    notes = []
    ground_nets = extraction.nets_named(ground)
    floating_nets = {name: extraction.nets_named(name) for name in floating}
    everything = [net for nets in floating_nets.values() for net in nets]
    exempt = exempt_regions(extraction, everything)

    # Gather the ground shapes level by level
    def level_shapes(nets, level):
        region = db.Region()
        for net in nets:
            for layer in LEVELS[level]:
                region += extraction.shapes(net, layer)
        return region.merged()

    ground_at = {level: level_shapes(ground_nets, level) for level in LEVELS}
    order = list(LEVELS)

    # Judge every routing shape outside the exempt regions
    findings = []
    for name, nets in floating_nets.items():
        for layer in ROUTING:
            routes = level_shapes(nets, layer)
            if routes.is_empty():
                continue
            below = db.Region()
            for level in order[:order.index(layer)]:
                below += ground_at[level]
            judged = routes - exempt
            holes = sorted((judged - below).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
            notes.append("%s %s: %.3f um2 routed, %.3f um2 judged, %d uncovered pieces"
                         % (name, layer, routes.area() * dbu * dbu, judged.area() * dbu * dbu, len(holes)))
            for hole in holes:
                findings.append("%s %s uncovered at %s, %.4f um2"
                                % (name, layer, box_text(hole.bbox(), dbu), hole.area() * dbu * dbu))
    return notes, findings


# Capacitor arrays

def um(value, dbu):
    return "%.3f" % (float(value) * dbu)


def position_text(position, dbu):
    return "(%s, %s)" % (um(position[0], dbu), um(position[1], dbu))


class Unit:
    # One MIM unit and the nets of its plates

    def __init__(self, polygon):
        self.polygon = polygon
        self.box = polygon.bbox()
        centre = self.box.center()
        self.position = (centre.x, centre.y)
        self.tops = []
        self.bottoms = []


def unit_key(box):
    return (box.left, box.bottom, box.right, box.top)


class Plates:
    # Net names and keys of unit plates, with labelled nets grouped by name and others by identity

    def __init__(self, extraction, ground):
        # Fail early on a ground net without a label
        extraction.nets_named(ground)
        self.extraction = extraction
        self.ground_name = ground

    def key(self, net):
        names = self.extraction.net_names(net)
        return tuple(sorted(names)) if names else net.cluster_id

    def title(self, net):
        return self.title_of_key(self.key(net))

    def top(self, unit):
        return self.key(unit.tops[0])

    def bottom(self, unit):
        return self.key(unit.bottoms[0]) if len(unit.bottoms) == 1 else None

    def bottom_title(self, unit):
        if not unit.bottoms:
            return "no met3"
        return " and ".join(self.title(net) for net in unit.bottoms)

    def is_dummy(self, unit):
        # Both plates must be on the ground net alone, so that a short to another labelled net is no dummy
        plates = unit.tops + unit.bottoms
        return len(unit.bottoms) == 1 and all(self.extraction.net_names(net) == {self.ground_name} for net in plates)

    def is_shorted(self, unit):
        # Both plates on one net hold no charge, and LVS drops such a unit as it drops a dummy
        return len(unit.bottoms) == 1 and any(top.cluster_id == unit.bottoms[0].cluster_id for top in unit.tops)

    def group_title(self, key):
        top, bottom = key
        return "%s/%s" % (self.title_of_key(top), self.title_of_key(bottom))

    def title_of_key(self, key):
        return ",".join(key) if isinstance(key, tuple) else "unlabelled net %d" % key


class Array:
    # Units clustered into one array, on a grid of equal centre x and y

    def __init__(self, units, dbu):
        self.units = sorted(units, key=lambda unit: (unit.position[1], unit.position[0]))
        self.at = {unit.position: unit for unit in self.units}
        self.columns = sorted({unit.position[0] for unit in units})
        self.rows = sorted({unit.position[1] for unit in units})
        self.centre = (Fraction(self.columns[0] + self.columns[-1], 2), Fraction(self.rows[0] + self.rows[-1], 2))
        self.name = "array at %s um" % position_text(self.centre, dbu)
        self.problems = []
        self.pitch_x = self.pitch(self.columns, "x", dbu)
        self.pitch_y = self.pitch(self.rows, "y", dbu)

    def pitch(self, centres, axis, dbu):
        # Require equal spacing, so that a unit off the grid is never taken for a finer pitch
        if len(centres) < 2:
            self.problems.append("%s: one unit centre along %s, so no pitch" % (self.name, axis))
            return None
        spacings = {second - first for first, second in zip(centres, centres[1:])}
        if len(spacings) > 1:
            self.problems.append("%s: unit centres %s = %s um are not on a regular grid"
                                 % (self.name, axis, ", ".join(um(centre, dbu) for centre in centres)))
            return None
        return spacings.pop()

    def regular(self):
        return not self.problems

    def positions(self):
        return [(x, y) for y in range(self.rows[0], self.rows[-1] + 1, self.pitch_y)
                for x in range(self.columns[0], self.columns[-1] + 1, self.pitch_x)]

    def edge(self, position):
        x, y = position
        return x in (self.columns[0], self.columns[-1]) or y in (self.rows[0], self.rows[-1])

    def mirror(self, position):
        return (self.columns[0] + self.columns[-1] - position[0], self.rows[0] + self.rows[-1] - position[1])

    def in_pitches(self, offset):
        return (offset[0] / self.pitch_x, offset[1] / self.pitch_y)

    def grid_text(self, dbu):
        if not self.regular():
            return "%d units not on a regular grid" % len(self.units)
        columns = (self.columns[-1] - self.columns[0]) // self.pitch_x + 1
        rows = (self.rows[-1] - self.rows[0]) // self.pitch_y + 1
        return "%d x %d grid at %s x %s um pitch" % (columns, rows, um(self.pitch_x, dbu), um(self.pitch_y, dbu))


def mim_units(extraction, notes):
    dbu = extraction.dbu
    plates = list(extraction.flat("capm").merged().each())
    if not plates:
        raise CheckError("cell %s has no MIM top plate (capm 89/44)" % extraction.cell.name)

    # Take the most common plate size as the unit, the smaller plate on a tie
    sizes = Counter((plate.bbox().width(), plate.bbox().height()) for plate in plates)
    size = min(sizes, key=lambda s: (-sizes[s], s[0] * s[1], s))
    units = [Unit(plate) for plate in plates if (plate.bbox().width(), plate.bbox().height()) == size]
    notes.append("%d MIM units of %s x %s um" % (len(units), um(size[0], dbu), um(size[1], dbu)))
    others = [plate.bbox() for plate in plates if (plate.bbox().width(), plate.bbox().height()) != size]
    notes.append("%d capm plates of other sizes left out%s"
                 % (len(others), "".join(", %s x %s um at %s" % (um(box.width(), dbu), um(box.height(), dbu),
                                                                   point_text(box.center(), dbu))
                                         for box in sorted(others, key=unit_key))))

    # Find the nets of each unit's plates
    region = db.Region([unit.polygon for unit in units])
    by_box = {unit_key(unit.box): unit for unit in units}
    for net in extraction.circuit.each_net():
        for layer, attribute in (("capm", "tops"), ("met3", "bottoms")):
            shapes = extraction.shapes(net, layer)
            if shapes.is_empty():
                continue
            for polygon in region.overlapping(shapes).each():
                getattr(by_box[unit_key(polygon.bbox())], attribute).append(net)
    for unit in units:
        if len(unit.tops) != 1:
            raise CheckError("MIM unit at %s um has %d top-plate nets" % (position_text(unit.position, dbu),
                                                                        len(unit.tops)))
    return units


def capacitor_arrays(extraction, ground, notes):
    # Cluster units whose grown plates merge
    units = mim_units(extraction, notes)
    plates = Plates(extraction, ground)
    region = db.Region([unit.polygon for unit in units])
    by_box = {unit_key(unit.box): unit for unit in units}
    arrays = []
    for cluster in region.sized(extraction.to_dbu(CLUSTER_GROWTH)).merged().each():
        members = [by_box[unit_key(polygon.bbox())] for polygon in region.interacting(db.Region(cluster)).each()]
        arrays.append(Array(members, extraction.dbu))
    arrays.sort(key=lambda array: (array.columns[0], array.rows[0]))
    return plates, arrays


def groups_of(array, plates):
    groups = {}
    for unit in array.units:
        if not plates.is_dummy(unit) and not plates.is_shorted(unit) and plates.bottom(unit) is not None:
            groups.setdefault((plates.top(unit), plates.bottom(unit)), []).append(unit)
    return groups


def array_note(array, plates, dbu):
    dummies = sum(1 for unit in array.units if plates.is_dummy(unit))
    shorted = sum(1 for unit in array.units if not plates.is_dummy(unit) and plates.is_shorted(unit))
    groups = groups_of(array, plates)
    listed = ", ".join("%d %s" % (len(members), plates.group_title(key))
                       for key, members in sorted(groups.items(), key=lambda item: plates.group_title(item[0])))
    shorted_text = ", %d shorted to their top-plate net" % shorted if shorted else ""
    return "%s: %s, %d dummies%s, groups %s" % (array.name, array.grid_text(dbu), dummies, shorted_text,
                                                listed or "none")


def array_check(extraction, ground, judge):
    notes = []
    plates, arrays = capacitor_arrays(extraction, ground, notes)
    findings = []
    for array in arrays:
        notes.append(array_note(array, plates, extraction.dbu))
        findings += array.problems
        if array.regular():
            findings += judge(array, plates, extraction.dbu)
    return notes, findings


def judge_dummies(array, plates, dbu):
    findings = []
    for position in array.positions():
        if not array.edge(position):
            continue
        unit = array.at.get(position)
        if unit is None:
            findings.append("missing dummy at %s um" % position_text(position, dbu))
        elif not plates.is_dummy(unit):
            findings.append("edge unit at %s has plates on %s and %s, not %s"
                            % (position_text(position, dbu), plates.title(unit.tops[0]),
                               plates.bottom_title(unit), plates.ground_name))
    return findings


def judge_centroid(array, plates, dbu):
    findings = []
    for unit in array.units:
        if not plates.is_dummy(unit) and plates.bottom(unit) is None:
            findings.append("%s: unit at %s um has %s under its plate, so it belongs to no group"
                            % (array.name, position_text(unit.position, dbu),
                               "no met3" if not unit.bottoms else "met3 of %d nets" % len(unit.bottoms)))
    groups = groups_of(array, plates)
    group_of = {unit.position: key for key, members in groups.items() for unit in members}
    limits = (GROUP_REACH * array.pitch_x, GROUP_REACH * array.pitch_y)
    for key, members in sorted(groups.items(), key=lambda item: plates.group_title(item[0])):
        title = plates.group_title(key)

        # Judge a group's centroid
        if len(members) > 1:
            centroid = [Fraction(sum(unit.position[axis] for unit in members), len(members)) for axis in (0, 1)]
            offset = (centroid[0] - array.centre[0], centroid[1] - array.centre[1])
            axes = [name for name, value, limit in zip("xy", offset, limits) if abs(value) > limit]
            if axes:
                findings.append("%s: group %s of %d units has its centroid %s um off the centre, "
                                "(%.2f, %.2f) pitches, more than a quarter pitch along %s"
                                % (array.name, title, len(members), position_text(offset, dbu),
                                   *array.in_pitches(offset), " and ".join(axes)))
            continue

        # Judge a single's place and its partner
        unit = members[0]
        offset = (unit.position[0] - array.centre[0], unit.position[1] - array.centre[1])
        pitches = array.in_pitches(offset)
        axes = [name for name, value in zip("xy", pitches) if abs(value) > SINGLE_REACH]
        if axes:
            findings.append("%s: single %s at %s um is (%.2f, %.2f) pitches from the centre, "
                            "more than 1.5 along %s" % (array.name, title, position_text(unit.position, dbu),
                                                       *pitches, " and ".join(axes)))
        mirror = array.mirror(unit.position)
        partner = array.at.get(mirror)
        if partner is unit:
            continue
        if partner is None:
            held = "is empty"
        elif plates.is_dummy(partner):
            held = "holds a dummy"
        elif plates.is_shorted(partner):
            held = "holds a unit shorted to its top-plate net"
        elif mirror not in group_of:
            held = "holds a unit of no group"
        elif len(groups[group_of[mirror]]) > 1:
            held = "holds a unit of group %s (%d units)" % (plates.group_title(group_of[mirror]),
                                                           len(groups[group_of[mirror]]))
        elif group_of[mirror][0] != key[0]:
            held = "holds single %s on another top-plate net" % plates.group_title(group_of[mirror])
        else:
            continue
        findings.append("%s: single %s at %s um has no partner, its mirror at %s um %s"
                        % (array.name, title, position_text(unit.position, dbu), position_text(mirror, dbu), held))
    return findings


def common_centroid(extraction, ground):
    return array_check(extraction, ground, judge_centroid)


def dummy_edges(extraction, ground):
    return array_check(extraction, ground, judge_dummies)


# Command line

def parser():
    main_parser = Parser(prog="python3 -m karsum.layout_check",
                         description="Capacitor-array, guard-ring and shield checks of a GDS, "
                                     "traced from its labelled ports.")
    checks = main_parser.add_subparsers(dest="check", required=True, parser_class=Parser)
    ring = checks.add_parser("guard-ring", help="substrate ring around the input pair")
    ring.add_argument("gds")
    ring.add_argument("--cell")
    ring.add_argument("--inputs", nargs="+", default=["fg_plus", "fg_minus"])
    ring.add_argument("--ground", default="vss")
    cover = checks.add_parser("shield", help="ground shield under floating-gate routes")
    cover.add_argument("gds")
    cover.add_argument("--cell")
    cover.add_argument("--floating", nargs="+", required=True)
    cover.add_argument("--ground", default="vss")
    centroid = checks.add_parser("common-centroid", help="group centroids and single partners in capacitor arrays")
    centroid.add_argument("gds")
    centroid.add_argument("--cell")
    centroid.add_argument("--ground", default="vss")
    ring_of_dummies = checks.add_parser("dummies", help="dummy units on every capacitor array edge")
    ring_of_dummies.add_argument("gds")
    ring_of_dummies.add_argument("--cell")
    ring_of_dummies.add_argument("--ground", default="vss")
    return main_parser


CHECKS = {
    "guard-ring": lambda extraction, arguments: guard_ring(extraction, arguments.inputs, arguments.ground),
    "shield": lambda extraction, arguments: shield(extraction, arguments.floating, arguments.ground),
    "common-centroid": lambda extraction, arguments: common_centroid(extraction, arguments.ground),
    "dummies": lambda extraction, arguments: dummy_edges(extraction, arguments.ground),
}


def run(arguments):
    layout, top = load_top(arguments.gds, arguments.cell)
    extraction = Extraction(layout, top)
    notes, findings = CHECKS[arguments.check](extraction, arguments)
    return top.name, notes, findings


def report(check, cell, notes, findings):
    for note in notes:
        print("%s: %s" % (check, note))
    for finding in findings:
        print("finding: %s" % finding)
    if findings:
        print("layout_check: %s %s FAIL (%d findings)" % (check, cell, len(findings)))
        return 1
    print("layout_check: %s %s PASS" % (check, cell))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        arguments = parser().parse_args(argv)
    except UsageError as problem:
        parser().print_usage(sys.stderr)
        check = argv[0] if argv and argv[0] in CHECKS else "usage"
        return report(check, "-", [], ["error: %s" % problem])

    # Any failure to run is a finding, never a pass
    cell = arguments.cell or Path(arguments.gds).stem
    try:
        cell, notes, findings = run(arguments)
    except CheckError as problem:
        notes, findings = [], ["error: %s" % problem]
    except Exception as problem:
        notes, findings = [], ["error: %s: %s" % (type(problem).__name__, problem)]
    return report(arguments.check, cell, notes, findings)


if __name__ == "__main__":
    sys.exit(main())
