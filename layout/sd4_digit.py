# Adder digit floorplan and wiring

import argparse
import json
import os
import sys

from placement import (
    MET1, MET2, MET3, MET4, MET2_LABEL, MET3_LABEL, VIA1, VIA1_SIZE, VIA2, VIA2_SIZE, VIA3, VIA3_SIZE, Canvas,
    LayoutError, db, snap)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
from karsum.layout_check import CheckError, Extraction, load_top  # noqa: E402

CELLS = ("summing_amp", "summing_array", "carry_detector")
MET1_LABEL = (68, 5)
MET4_LABEL = (71, 5)
MET_LABELS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]

# Dimensions in nm
BOTTOM_CHANNEL = 2400        # under the amplifier and the array, for fg_minus and its shield
ARRAY_GAP = 2000             # amplifier to array
SHIELD_HALF = 800            # met3 under a floating-gate route
GATE_HALF = 200              # met4 of a floating-gate route
PAD = 400                    # via2 and via3 landings on met2 and met4
METAL3_PAD = 500             # met3 landing, large enough for its minimum area
VIA1_PAD = 320               # met1 and met2 around a via1
WIRE = 300                   # met1 verticals and met2 tracks
TRACK_PITCH = 600
SPACE = {MET1: 140, MET2: 140, MET3: 400, MET4: 300}
WIDE_MET2_SPACE = 280        # met2 to a plate over 3 um wide
NARROW_SPACE = 300           # met3 to met3 where neither is over 3 um wide
PLATE_SPACE = 1200           # met3 to a capacitor's bottom plate
CAPM_SPACE = 1340            # met3 to a capacitor's top plate
LEAD_RISE = 400              # cell edge to the via stack that turns a met3 lead-out onto met1
SHIELD_RISE = 1200           # cell edge to the floating-gate shield
SIDE_RUN = 800               # detector's right end to the x and y verticals
SEARCH_STEP = 50


class Part:
    # One placed cell: its instance in the digit and its nets, traced from its own labels

    def __init__(self, layout, name, path, prefix):
        if not os.path.isfile(path):
            raise LayoutError("missing cell layout %s" % path)
        try:
            flat, top = load_top(path, name)
            self.extraction = Extraction(flat, top)
        except CheckError as problem:
            raise LayoutError(str(problem))
        self.name = name
        self.box = top.bbox()
        self.x = 0
        self.y = 0

        # Copy the hierarchy under unique names
        source = db.Layout()
        source.read(path)
        source_top = source.cell(name)
        for cell in source.each_cell():
            if cell.cell_index() != source_top.cell_index():
                cell.name = "%s_%s" % (prefix, cell.name)
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source_top)

    @property
    def width(self):
        return self.box.width()

    @property
    def height(self):
        return self.box.height()

    def moved(self, region):
        return region.moved(self.x, self.y)

    def net(self, name, layer):
        region = db.Region()
        for net in self.extraction.nets_named(name):
            region += self.extraction.shapes(net, layer)
        return self.moved(region.merged())

    def layer(self, layer):
        return self.moved(self.extraction.flat(layer).merged())

    def boxes(self, name, layer):
        boxes = [polygon.bbox() for polygon in self.net(name, layer).each()]
        if not boxes:
            raise LayoutError("%s has no %s on %s" % (self.name, name, layer))
        return boxes


class Builder:
    # Places the three cells and wires the digit in its own top cell

    def __init__(self, circuit, folder):
        self.ports = list(circuit["ports"])
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(circuit["cell"])
        self.canvas = Canvas(self.layout, self.top)
        self.parts = {}
        for name, prefix in zip(CELLS, ("amp", "array", "detector")):
            self.parts[name] = Part(self.layout, name, os.path.join(folder, name + ".gds"), prefix)
        self.amp = self.parts["summing_amp"]
        self.array = self.parts["summing_array"]
        self.detector = self.parts["carry_detector"]
        self.drawn = {}
        self.labels = {}

    # Drawing with net bookkeeping

    def draw(self, net, spec, x0, y0, x1, y1):
        self.canvas.box(spec, x0, y0, x1, y1)
        box = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.drawn.setdefault(spec, {}).setdefault(net, db.Region()).insert(box)

    def square(self, net, spec, x, y, size):
        self.draw(net, spec, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, net, spec, x, y):
        self.canvas.text(spec, net, x, y)
        self.labels[net] = (spec, x, y)

    def others(self, net, spec, layer):
        # Every shape on a metal that belongs to another net
        region = db.Region()
        for part in self.parts.values():
            region += part.layer(layer)
            try:
                region -= part.net(net, layer)
            except CheckError:
                pass
        for owner, shapes in self.drawn.get(spec, {}).items():
            if owner != net:
                region += shapes
        return region.merged()

    def clear(self, net, spec, layer, box):
        grown = db.Region(box).sized(SPACE[spec])
        return (grown & self.others(net, spec, layer)).is_empty()

    def search(self, low, high, wanted, fits):
        candidates = sorted(range(snap(low), snap(high) + 1, SEARCH_STEP), key=lambda x: (abs(x - wanted), x))
        for x in candidates:
            if fits(x):
                return x
        return None

    # Via stacks

    def stack_2_3(self, net, x, y):
        self.square(net, MET2, x, y, PAD)
        self.square(net, VIA2, x, y, VIA2_SIZE)
        self.square(net, MET3, x, y, METAL3_PAD)

    def stack_1_3(self, net, x, y):
        self.square(net, MET1, x, y, VIA1_PAD)
        self.square(net, VIA1, x, y, VIA1_SIZE)
        self.stack_2_3(net, x, y)

    def via_1_2(self, net, x, y):
        self.square(net, MET1, x, y, VIA1_PAD)
        self.square(net, VIA1, x, y, VIA1_SIZE)
        self.square(net, MET2, x, y, VIA1_PAD)

    # Floorplan

    def place(self):
        amp, array, detector = self.amp, self.array, self.detector
        amp.x, amp.y = 0, BOTTOM_CHANNEL
        array.x, array.y = amp.width + ARRAY_GAP, BOTTOM_CHANNEL
        self.amp_top = amp.y + amp.height
        self.array_top = array.y + array.height

        # Raise the detector over the high run of fg_plus, whose shield keeps clear of both cells' capacitors
        capm_top = max(p.bbox().top for p in array.layer("capm").each())
        plate_top = max(p.bbox().top for p in array.layer("met3").each())
        self.high_bottom = max(capm_top + CAPM_SPACE, plate_top + PLATE_SPACE)
        self.high_y = self.high_bottom + SHIELD_HALF
        high_top = self.high_y + SHIELD_HALF
        detector.x = 0
        capm_bottom = min(p.bbox().bottom for p in detector.layer("capm").each())
        plate_bottom = min(p.bbox().bottom for p in detector.layer("met3").each())
        detector.y = snap(max(high_top + CAPM_SPACE - capm_bottom, high_top + PLATE_SPACE - plate_bottom))
        for part in self.parts.values():
            self.top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(part.x, part.y)))
            print("place: %s at (%.2f, %.2f) um, %.2f um x %.2f um"
                  % (part.name, part.x / 1000, part.y / 1000, part.width / 1000, part.height / 1000))

    # Amplifier lead-outs through its top edge

    def amp_lead_out(self, net, low=None, high=None, wanted=None):
        # Rise from the net's highest met2 on met3 past the amplifier's edge, then turn onto met1
        amp = self.amp
        turn_y = self.amp_top + LEAD_RISE

        # Extend a met3 trunk of the net that reaches the edge
        edge = db.Region(db.Box(amp.x, self.amp_top - 1000, amp.x + amp.width, self.amp_top))
        for trunk in (amp.net(net, "met3") & edge).each():
            box = trunk.bbox()
            x = box.center().x
            column = db.Box(x - METAL3_PAD // 2, box.top - 10, x + METAL3_PAD // 2, turn_y + METAL3_PAD // 2)
            if self.clear(net, MET3, "met3", column):
                self.draw(net, MET3, box.left, box.top - 10, box.right, turn_y)
                self.stack_1_3(net, x, turn_y)
                return x, turn_y

        # Otherwise rise from the net's highest met2
        boxes = sorted(amp.boxes(net, "met2"), key=lambda b: -b.top)
        for box in boxes:
            y = box.center().y
            start = box.left + PAD // 2 if low is None else max(low, box.left + PAD // 2)
            end = box.right - PAD // 2 if high is None else min(high, box.right - PAD // 2)
            if end < start:
                continue

            def fits(x):
                column = db.Box(x - METAL3_PAD // 2, y - METAL3_PAD // 2, x + METAL3_PAD // 2,
                                turn_y + METAL3_PAD // 2)
                pad = db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
                return self.clear(net, MET3, "met3", column) and self.clear(net, MET2, "met2", pad)

            x = self.search(start, end, (start + end) // 2 if wanted is None else wanted, fits)
            if x is not None:
                self.stack_2_3(net, x, y)
                self.draw(net, MET3, x - PAD // 2, y, x + PAD // 2, turn_y)
                self.stack_1_3(net, x, turn_y)
                return x, turn_y
        raise LayoutError("no room to lead %s out of the amplifier's top edge" % net)

    # Detector lead-outs through its bottom edge

    def detector_lead_out(self, net, x_range=None):
        # Extend a met3 trunk of the net down, or drop from its lowest met2 on met3
        detector = self.detector
        edge = detector.y
        trunks = [b for b in detector.boxes(net, "met3") if b.height() > 4 * b.width()] \
            if not detector.net(net, "met3").is_empty() else []
        for box in sorted(trunks, key=lambda b: b.bottom):
            column = db.Box(box.left, edge - PAD, box.right, box.bottom)
            if self.clear(net, MET3, "met3", column):
                self.draw(net, MET3, box.left, edge - PAD, box.right, box.bottom + PAD)
                return box.center().x
        capacitors = detector.layer("capm")
        for box in sorted(detector.boxes(net, "met2"), key=lambda b: b.bottom):
            y = box.center().y
            low, high = box.left + PAD // 2, box.right - PAD // 2
            if x_range:
                low, high = max(low, x_range[0]), min(high, x_range[1])
            if high < low:
                continue

            def fits(x):
                column = db.Box(x - METAL3_PAD // 2, edge - PAD, x + METAL3_PAD // 2, y + METAL3_PAD // 2)
                pad = db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
                return (self.clear(net, MET3, "met3", column) and self.clear(net, MET2, "met2", pad)
                        and (db.Region(column).sized(CAPM_SPACE) & capacitors).is_empty())

            x = self.search(low, high, (low + high) // 2, fits)
            if x is not None:
                self.stack_2_3(net, x, y)
                self.draw(net, MET3, x - PAD // 2, edge - PAD, x + PAD // 2, y)
                return x
        raise LayoutError("no room to lead %s out of the detector's bottom edge" % net)

    # Floating gates

    def fg_plus(self):
        amp, array = self.amp, self.array
        net = "fg_plus"
        low_y = self.amp_top + SHIELD_RISE + SHIELD_HALF
        self.low_y = low_y

        # Land on the amplifier's fg_plus track from above, clear of the other lead-outs
        track = max(amp.boxes(net, "met2"), key=lambda b: b.width())
        y = track.center().y
        li_shield = amp.net("vss", "li")

        def fits(x):
            pad = db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
            shield = db.Box(x - SHIELD_HALF, y + METAL3_PAD // 2 + NARROW_SPACE, x + SHIELD_HALF, low_y)
            gap = db.Region(db.Box(x - GATE_HALF, y - PAD // 2, x + GATE_HALF, y + METAL3_PAD // 2 + NARROW_SPACE))
            return (self.clear(net, MET2, "met2", pad) and self.clear(net, MET3, "met3", pad)
                    and self.clear("vss", MET3, "met3", shield) and (gap - li_shield).is_empty())

        x = self.search(track.left + PAD, track.right - PAD, track.center().x, fits)
        if x is None:
            raise LayoutError("no room to land fg_plus on the amplifier's track")
        self.fg_plus_x = x
        self.stack_2_3(net, x, y)
        self.square(net, VIA3, x, y, VIA3_SIZE)
        self.draw(net, MET4, x - GATE_HALF, y - PAD // 2, x + GATE_HALF, low_y + GATE_HALF)
        self.draw("vss", MET3, x - SHIELD_HALF, y + METAL3_PAD // 2 + NARROW_SPACE, x + SHIELD_HALF, low_y + SHIELD_HALF)

        # Run over the amplifier's top edge, up the gap beside the array and over its top edge
        exit_x, exit_y = self.array_label("fg_plus")
        jog_x = amp.width + SHIELD_HALF - GATE_HALF
        high_y = self.high_y
        self.draw(net, MET4, x - GATE_HALF, low_y - GATE_HALF, jog_x + GATE_HALF, low_y + GATE_HALF)
        self.draw(net, MET4, jog_x - GATE_HALF, low_y - GATE_HALF, jog_x + GATE_HALF, high_y + GATE_HALF)
        self.draw(net, MET4, jog_x - GATE_HALF, high_y - GATE_HALF, exit_x + GATE_HALF, high_y + GATE_HALF)
        self.draw(net, MET4, exit_x - GATE_HALF, exit_y - PAD, exit_x + GATE_HALF, high_y + GATE_HALF)
        self.label(net, MET4_LABEL, (x + jog_x) // 2, low_y)

        # Shield it on met3, tied to the array's vss plate
        high_bottom = self.high_bottom
        self.draw("vss", MET3, x - SHIELD_HALF, low_y - SHIELD_HALF, jog_x + SHIELD_HALF, low_y + SHIELD_HALF)
        self.draw("vss", MET3, jog_x - SHIELD_HALF, low_y - SHIELD_HALF, jog_x + SHIELD_HALF, high_y + SHIELD_HALF)
        self.draw("vss", MET3, jog_x - SHIELD_HALF, high_bottom, exit_x + SHIELD_HALF, high_y + SHIELD_HALF)
        plate = array.net("vss", "met2")
        ties = 0
        for tie_x in range(snap(jog_x + 2 * SHIELD_HALF), snap(exit_x), 4000):
            spot = db.Box(tie_x - PAD // 2, high_bottom, tie_x + PAD // 2, high_bottom + PAD)
            if (db.Region(spot) - plate).is_empty():
                self.square("vss", VIA2, tie_x, high_bottom + PAD // 2, VIA2_SIZE)
                ties += 1
        if not ties:
            raise LayoutError("the fg_plus shield finds no vss plate of the array to tie to")
        self.low_y = low_y
        self.shield_span = (x - SHIELD_HALF, jog_x + SHIELD_HALF)

    def array_label(self, name):
        # Position of a port's label in the array cell, in the digit
        extraction = self.array.extraction
        for spec in MET_LABELS:
            index = extraction.layout.find_layer(*spec)
            if index is None:
                continue
            for shape in extraction.cell.shapes(index).each():
                if shape.is_text() and shape.text.string == name:
                    return self.array.x + shape.text.x, self.array.y + shape.text.y
        raise LayoutError("the array has no label %s" % name)

    def fg_minus(self):
        amp, array = self.amp, self.array
        net = "fg_minus"
        run_y = BOTTOM_CHANNEL // 2 - 200
        shield_top = BOTTOM_CHANNEL - SPACE[MET3]

        # Rise into the amplifier onto its fg_minus track over the vss plate under it
        track = max(amp.boxes(net, "met3"), key=lambda b: b.width())
        y = track.center().y
        plate = amp.net("vss", "met2")
        pad_bottom = y - METAL3_PAD // 2

        def fits(x):
            shield = db.Box(x - SHIELD_HALF, shield_top, x + SHIELD_HALF, pad_bottom - NARROW_SPACE)
            pad = db.Box(x - METAL3_PAD // 2, pad_bottom, x + METAL3_PAD // 2, y + METAL3_PAD // 2)
            gap = db.Region(db.Box(x - GATE_HALF, pad_bottom - NARROW_SPACE - 10, x + GATE_HALF, y))
            return (self.clear("vss", MET3, "met3", shield) and self.clear(net, MET3, "met3", pad)
                    and (gap - plate).is_empty())

        x = self.search(track.left + PAD, track.right - PAD, track.center().x, fits)
        if x is None:
            raise LayoutError("no room to land fg_minus on the amplifier's track")
        self.fg_minus_x = x
        self.square(net, MET3, x, y, METAL3_PAD)
        self.square(net, VIA3, x, y, VIA3_SIZE)
        self.draw(net, MET4, x - GATE_HALF, run_y - GATE_HALF, x + GATE_HALF, y + PAD // 2)
        self.draw("vss", MET3, x - SHIELD_HALF, shield_top - 10, x + SHIELD_HALF, pad_bottom - NARROW_SPACE)

        # Leave the array down its exit, which passes the trim on its way to the lower edge
        exit_x, exit_y = self.array_label(net)
        self.draw(net, MET4, exit_x - GATE_HALF, run_y - GATE_HALF, exit_x + GATE_HALF, exit_y)
        self.draw(net, MET4, x - GATE_HALF, run_y - GATE_HALF, exit_x + GATE_HALF, run_y + GATE_HALF)
        self.label(net, MET4_LABEL, (x + exit_x) // 2, run_y)

        # Rise under the exit as far as the capacitors allow and tie to the array's vss plate
        rise = db.Box(exit_x - SHIELD_HALF, shield_top - 10, exit_x + SHIELD_HALF, exit_y + PAD)
        plates = array.layer("met3")
        tops = array.layer("capm")
        limit = [p.bbox().bottom - PLATE_SPACE for p in plates.each() if p.bbox().bottom > exit_y]
        limit += [p.bbox().bottom - CAPM_SPACE for p in tops.each() if p.bbox().bottom > exit_y]
        rise.top = snap(min(limit))
        near = db.Region(rise).sized(PLATE_SPACE - 10)
        if not (near & plates).is_empty() or not (db.Region(rise).sized(CAPM_SPACE - 10) & tops).is_empty():
            raise LayoutError("the fg_minus shield cannot rise under the array's exit clear of the trim")
        vss_plate = array.net("vss", "met2")
        column = vss_plate & db.Region(db.Box(exit_x - PAD // 2, array.y, exit_x + PAD // 2, rise.top))
        if column.is_empty():
            raise LayoutError("the fg_minus shield finds no vss plate of the array under the exit")
        tie_y = column.bbox().bottom + PAD // 2
        if tie_y + PAD // 2 > rise.top:
            raise LayoutError("the array's vss plate starts above the fg_minus shield")
        self.draw("vss", MET3, rise.left, rise.bottom, rise.right, rise.top)
        self.square("vss", VIA2, exit_x, tie_y, VIA2_SIZE)

        # Shield the run and tie it to the amplifier's vss trunk
        trunks = [b for b in amp.boxes("vss", "met3") if b.bottom < amp.y + 2000]
        if not trunks:
            raise LayoutError("the amplifier has no vss trunk at its lower edge")
        tie = min(trunks, key=lambda b: abs(b.center().x - x))
        left = min(x - SHIELD_HALF, tie.left)
        self.draw("vss", MET3, left, 0, exit_x + SHIELD_HALF, shield_top)
        self.draw("vss", MET3, tie.left, shield_top - 10, tie.right, tie.bottom + PAD)
        self.label("vss", MET3_LABEL, (left + exit_x) // 2, shield_top // 2)

    # Channel between the amplifier and the detector

    def channel(self):
        amp, array, detector = self.amp, self.array, self.detector
        keep = self.fg_plus_x - SHIELD_HALF - SPACE[MET3] - PAD // 2
        leads = {
            "vdd": ("amp",) + self.amp_lead_out("vdd", high=keep, wanted=0),
            "vref": ("amp",) + self.amp_lead_out("vref"),
            "reset": ("amp",) + self.amp_lead_out("reset"),
        }
        drops = {net: self.detector_lead_out(net) for net in ("carry_out_a", "carry_out_b", "carry_out_a_n",
                                                             "carry_out_b_n", "reset")}
        drops["vdd"] = self.detector_lead_out("vdd", (self.fg_plus_x, detector.x + detector.width))

        # Drop the detector's vss onto the fg_plus shield below the tracks
        low, high = self.shield_span
        vss_x = self.detector_lead_out("vss", (low + 2 * SHIELD_HALF, high - 2 * SHIELD_HALF))
        self.draw("vss", MET3, vss_x - PAD // 2, self.low_y, vss_x + PAD // 2, detector.y - PAD + 10)

        # Give each net its own track above the array's riser lines
        corner = db.Box(array.x, array.y, array.x + self.riser_span(), self.array_top)
        lines = [b for b in array.layer("met2").each() for b in [b.bbox()] if b.overlaps(corner)]
        first = max(max(b.top for b in lines if b.top < self.array_top - 1000) + SPACE[MET2] + WIRE // 2 + 20,
                    self.low_y + SHIELD_HALF + 500)
        order = ["vdd", "reset", "vref", "carry_out_a_n", "carry_out_b_n"]
        self.track_y = {net: snap(first + index * TRACK_PITCH) for index, net in enumerate(order)}
        for net in order:
            y = self.track_y[net]
            xs = []
            if net in leads:
                _, x, turn_y = leads[net]
                self.draw(net, MET1, x - WIRE // 2, turn_y, x + WIRE // 2, y)
                self.via_1_2(net, x, y)
                xs.append(x)
            if net in drops:
                x = drops[net]
                self.draw(net, MET3, x - PAD // 2, y, x + PAD // 2, detector.y - PAD + 10)
                self.stack_2_3(net, x, y)
                xs.append(x)
            if net in ("vref", "carry_out_a_n", "carry_out_b_n"):
                x, riser_top = self.riser(net)
                self.draw(net, MET1, x - WIRE // 2, riser_top - WIRE, x + WIRE // 2, y)
                self.via_1_2(net, x, y)
                xs.append(x)
            if len(xs) < 2:
                raise LayoutError("%s has one end only in the channel" % net)
            self.draw(net, MET2, min(xs) - VIA1_PAD // 2, y - WIRE // 2, max(xs) + VIA1_PAD // 2, y + WIRE // 2)
            self.label(net, MET2_LABEL, (min(xs) + max(xs)) // 2, y) if net in self.ports else None
        for net in ("carry_out_a", "carry_out_b"):
            self.label(net, MET3_LABEL, drops[net], detector.y - PAD // 2)

    def riser_span(self):
        # Width of the array's riser columns on its left edge
        return max(b.right for b in self.array.layer("met1").each() for b in [b.bbox()]) - self.array.x

    def riser(self, net):
        box = max(self.array.boxes(net, "met1"), key=lambda b: b.height())
        return box.center().x, box.top

    # Lines of the adder inputs from the detector's right end

    def inputs(self):
        array, detector = self.array, self.detector
        right = detector.x + detector.width
        first = self.array_top + WIDE_MET2_SPACE + WIRE // 2 + 60
        rows = {"x": first, "y": first + TRACK_PITCH}
        columns = {"y": right + SIDE_RUN, "x": right + 2 * SIDE_RUN}
        for net in ("x", "y"):
            line = max(detector.boxes(net, "met2"), key=lambda b: (b.right, b.width()))
            y_line = line.center().y
            x_side = columns[net]
            self.draw(net, MET2, line.right - VIA1_PAD, y_line - WIRE // 2, x_side + VIA1_PAD // 2,
                      y_line + WIRE // 2)
            self.via_1_2(net, x_side, y_line)
            y = rows[net]
            self.draw(net, MET1, x_side - WIRE // 2, y, x_side + WIRE // 2, y_line)
            self.via_1_2(net, x_side, y)
            x, riser_top = self.riser(net)
            self.draw(net, MET2, x - VIA1_PAD // 2, y - WIRE // 2, x_side, y + WIRE // 2)
            self.via_1_2(net, x, y)
            self.draw(net, MET1, x - WIRE // 2, riser_top - WIRE, x + WIRE // 2, y)
            self.label(net, MET2_LABEL, (x + x_side) // 2, y)
            if not self.clear(net, MET2, "met2", db.Box(x, y - WIRE // 2, x_side, y + WIRE // 2)):
                raise LayoutError("the %s line over the array's top edge touches another net" % net)

        # Label the carry inputs on their risers
        for net in ("carry_in_a", "carry_in_b"):
            box = max(array.boxes(net, "met1"), key=lambda b: b.height())
            self.label(net, MET1_LABEL, box.center().x, box.center().y)

    # Sum from the amplifier's trunk to the array's sum riser

    def sum_line(self):
        amp, array = self.amp, self.array
        net = "sum"
        metal = amp.net(net, "met3")
        edge = db.Region(db.Box(amp.x + amp.width - 1000, amp.y, amp.x + amp.width, amp.y + amp.height))
        trunks = [p.bbox() for p in (metal & edge).each()]
        if not trunks:
            raise LayoutError("the amplifier has no sum trunk on its right edge")
        trunk = max(trunks, key=lambda b: b.height())
        riser_x, _ = self.riser(net)
        lines = [b for b in array.boxes(net, "met2") if b.left <= riser_x and b.height() < 1000]
        middle = (trunk.bottom + trunk.top) // 2
        enclosed = VIA2_SIZE // 2 + 65
        for line in sorted(lines, key=lambda b: abs(b.center().y - middle)):
            y = line.center().y

            def fits(x):
                via = db.Region(db.Box(x - enclosed, y - enclosed, x + enclosed, y + enclosed))
                wire = db.Box(x - PAD // 2, y - PAD // 2, riser_x, y + PAD // 2)
                return (via - metal).is_empty() and self.clear(net, MET2, "met2", wire)

            x = self.search(trunk.left, trunk.right, trunk.center().x, fits)
            if x is not None:
                self.square(net, MET2, x, y, PAD)
                self.square(net, VIA2, x, y, VIA2_SIZE)
                self.draw(net, MET2, x, y - WIRE // 2, riser_x + VIA1_PAD // 2, y + WIRE // 2)
                self.label(net, MET2_LABEL, (x + riser_x) // 2, y)
                return
        raise LayoutError("no clear row for sum between the amplifier and the array")

    def label_ibias(self):
        box = min(self.amp.boxes("ibias", "met2"), key=lambda b: b.left)
        self.label("ibias", MET2_LABEL, box.left + min(box.width(), box.height()) // 2, box.center().y)

    def build(self):
        self.place()
        self.fg_plus()
        self.channel()
        self.fg_minus()
        self.inputs()
        self.sum_line()
        self.label_ibias()
        missing = [net for net in self.ports if net not in self.labels]
        if missing:
            raise LayoutError("ports without a label: %s" % ", ".join(missing))

    def report(self, path):
        # Floorplan report beside the GDS: each cell's place, the bounding box and the fill
        box = self.top.bbox()
        lines = ["<!-- Generated by layout/sd4_digit.py from the three cells' GDS files; do not edit. -->", "",
                 "# sd4_digit floorplan", "",
                 "| Cell | Origin (um) | Size (um) | Area (um2) |", "|---|---|---|---|"]
        cells = 0
        for part in self.parts.values():
            area = part.width * part.height * 1e-6
            cells += area
            lines.append("| %s | (%.2f, %.2f) | %.2f x %.2f | %.0f |" % (part.name, part.x / 1000, part.y / 1000,
                                                                        part.width / 1000, part.height / 1000, area))
        total = box.width() * box.height() * 1e-6
        lines += ["", "| Figure | Value |", "|---|---|",
                  "| bounding box | %.2f x %.2f um, %.0f um2 |" % (box.width() / 1000, box.height() / 1000, total),
                  "| cells' area | %.0f um2 |" % cells,
                  "| fill (cells' area over the bounding box) | %.1f%% |" % (100 * cells / total), ""]
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, "w") as handle:
            handle.write("\n".join(lines))
        print("place: wrote %s" % path)

    def write(self, path):
        # Keep the top cell's labels only, so that no cell's own port names a net of the digit
        for cell in self.layout.each_cell():
            if cell.cell_index() == self.top.cell_index():
                continue
            for index in self.layout.layer_indexes():
                cell.shapes(index).clear(db.Shapes.STexts)
        box = self.top.dbbox()
        cells = sum(part.width * part.height for part in self.parts.values()) * 1e-6
        print("place: sd4_digit is %.2f um x %.2f um, %.0f um2, the cells %.0f um2, fill %.1f%%"
              % (box.width(), box.height(), box.area(), cells, 100 * cells / box.area()))
        folder = os.path.dirname(os.path.abspath(path))
        os.makedirs(folder, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)
        print("place: wrote %s" % path)
        return 0


def run():
    parser = argparse.ArgumentParser(description="Place and wire the adder digit from its three cells.")
    parser.add_argument("circuit", help="sized circuit description of the digit (JSON)")
    parser.add_argument("cells", help="folder of the cells' GDS files")
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--report", help="floorplan report to write (Markdown)")
    arguments = parser.parse_args()
    try:
        with open(arguments.circuit) as handle:
            circuit = json.load(handle)
        builder = Builder(circuit, arguments.cells)
        builder.build()
    except (LayoutError, OSError, ValueError, KeyError) as problem:
        print("place: %s" % problem, file=sys.stderr)
        return 1
    if arguments.report:
        builder.report(arguments.report)
    return builder.write(arguments.output)


if __name__ == "__main__":
    sys.exit(run())
