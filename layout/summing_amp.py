# Summing amplifier placement and routing

import os
import sys

from placement import (
    BOUNDARY, EXIT_PAD, MCON, MCON_END, MCON_SIZE, MET1, MET3, MET4, PAD, RING_GAP, TRUNK_KEEP_OUT,
    TRUNK_WIDTH, VIA2, VIA2_SIZE, VIA3, VIA3_SIZE, Block, Channel, Device, LayoutError, Pin, cell_name, db,
    load_cell, region_boxes, run, snap)

BREAK_GAP = 1000         # between rings kept apart, past the tap spacing of 270
COLUMN_GAP = 1200        # between the rows and the compensation parts
PAIR_PATTERN = "ABBAABBA"
MIM_CLEARANCE = 2000     # cz stack to the capacitor's plate, past the kit's 1.34 um from capm
CAPACITOR_RISE = 4000    # capacitor centre above the cz track, inside its top plate
STRAP_OVERLAP = 500      # met4 strap onto the top plate
PLATE_OVERLAP = 100      # sum trunk onto the capacitor's bottom plate


class Part:
    # A resistor or capacitor cell with its bounding box

    def __init__(self, cell):
        self.cell = cell
        self.box = cell.bbox()


class Builder(Block):
    # Places and wires one summing amplifier

    def __init__(self, circuit, device_folder):
        super().__init__(circuit, device_folder)
        if len(self.floating) != 2:
            raise LayoutError("expected two floating nets, found %d" % len(self.floating))
        self.bottom = Channel("bottom", True)
        self.lower = Channel("lower", True, banded=True)
        self.gate = Channel("gate", True, banded=True)
        self.gate.plated[self.floating[1]] = "vss"
        self.top = Channel("top", False, banded=True)
        self.channels = (self.bottom, self.lower, self.gate, self.top)
        self.load_parts(device_folder)

    def load_parts(self, folder):
        # Read the compensation capacitor and resistor cells
        capacitors = [c for c in self.circuit["capacitors"] if c.get("w")]
        resistors = self.circuit.get("resistors", [])
        if len(capacitors) != 1 or len(resistors) != 1:
            raise LayoutError("expected one compensation capacitor and one resistor")
        self.capacitor = capacitors[0]
        self.resistor = resistors[0]
        name = cell_name(self.capacitor["model"], self.capacitor["w"], self.capacitor["l"])
        self.cc = Part(load_cell(self.layout, os.path.join(folder, name + ".gds")))
        name = cell_name(self.resistor["model"], self.resistor["w"], self.resistor["l"])
        self.rz = Part(load_cell(self.layout, os.path.join(folder, name + ".gds")))

    def fingers(self, name):
        found = [d for d in self.devices if d.transistor["name"] == name]
        if not found:
            raise LayoutError("no transistor %s in the sized circuit" % name)
        return found

    def by_group(self, group):
        return [d for d in self.devices if d.transistor["group"] == group]

    def arrange(self):
        # Sort the fingers into the sink row, the n row and the p row
        pair = self.by_group("pair")
        inputs = {}
        for device in pair:
            inputs.setdefault(device.transistor["g"], []).append(device)
        if sorted(inputs) != sorted(self.floating):
            raise LayoutError("the pair's gates must be the floating nets")
        first, second = (inputs[net] for net in self.floating[::-1])
        if len(first) != len(second) or len(first) * 2 != len(PAIR_PATTERN):
            raise LayoutError("the pair pattern %s needs %d fingers a side" % (PAIR_PATTERN, len(PAIR_PATTERN) // 2))
        pools = {"A": list(first), "B": list(second)}
        middle = [pools[letter].pop() for letter in PAIR_PATTERN]

        # Give the pair a dummy finger on each end, every terminal on vss
        template = dict(middle[0].transistor, name="dummy", d="vss", g="vss", s="vss", group="pair_dummy")
        self.dummies = [Device(dict(template), middle[0].geometry) for _ in range(2)]
        self.pair_block = [self.dummies[0]] + middle + [self.dummies[1]]

        # Put each finger's source on the side of the block's nearer end, so the halves mirror
        for index, device in enumerate(self.pair_block):
            transistor = device.transistor
            if index < len(self.pair_block) // 2:
                device.left_net, device.right_net = transistor["s"], transistor["d"]
            else:
                device.left_net, device.right_net = transistor["d"], transistor["s"]

        switches = self.by_group("switch")
        self.n_switches = [d for d in switches if not d.is_p]
        self.p_switches = [d for d in switches if d.is_p]
        clock = self.by_group("clock")
        self.n_clock = [d for d in clock if not d.is_p]
        self.p_clock = [d for d in clock if d.is_p]
        for device in self.n_switches + self.p_switches:
            transistor = device.transistor
            fg = transistor["d"] if transistor["d"] in self.floating else transistor["s"]
            other = transistor["s"] if fg == transistor["d"] else transistor["d"]
            device.left_net, device.right_net = fg, other
        for device in self.devices:
            if device.left_net is None:
                device.left_net, device.right_net = device.transistor["s"], device.transistor["d"]

        self.row_sink = self.fingers("M7")
        self.row_n = self.fingers("MB") + self.fingers("MT") + self.pair_block + self.n_switches + self.n_clock
        self.loads = self.fingers("M3") + self.fingers("M4") + self.fingers("M6")
        self.row_p = self.loads + self.p_switches + self.p_clock
        placed = set(self.row_sink + self.row_n + self.row_p)
        missing = [d.transistor["name"] for d in self.devices if d not in placed]
        if missing:
            raise LayoutError("no row for %s" % ", ".join(sorted(set(missing))))

        # Face gates or switch stubs toward the shielded gate channel
        for device in self.row_sink:
            device.mirror = False
        for device in self.row_n:
            device.mirror = device in self.n_switches
        for device in self.row_p:
            device.mirror = device not in self.p_switches
        self.open_floating_rings(self.row_p)

    def place_row(self, row, x, breaks=(), partners=None):
        # Place fingers left to right, each p partner centred over its n finger
        partners = partners or {}
        for device in row:
            if device in breaks:
                x += BREAK_GAP - RING_GAP
            members = [device] + ([partners[device]] if device in partners else [])
            width = max(d.geometry.boundary.width() for d in members)
            for member in members:
                member.x = x + width // 2 - member.geometry.boundary.center().x
            x += width + RING_GAP
        return x - RING_GAP

    def place(self):
        # Place the n row with its p partners, then pack the loads and centre the sink row
        partners = {}
        for p_device, n_device in zip(self.p_switches + self.p_clock, self.n_switches + self.n_clock):
            if (p_device.transistor["g"] != n_device.transistor["g"]
                    and {p_device.transistor["d"], p_device.transistor["s"]}
                    != {n_device.transistor["d"], n_device.transistor["s"]}):
                raise LayoutError("%s and %s do not form a column" % (p_device.transistor["name"],
                                                                    n_device.transistor["name"]))
            partners[n_device] = p_device
        self.breaks = {self.pair_block[0], self.n_switches[0]}
        right_n = self.place_row(self.row_n, 0, self.breaks, partners)

        x = self.p_switches[0].bounds()[0] - BREAK_GAP
        for device in reversed(self.loads):
            box = device.geometry.boundary
            device.x = x - box.right
            x -= box.width() + RING_GAP

        width = sum(d.geometry.boundary.width() for d in self.row_sink) + RING_GAP * (len(self.row_sink) - 1)
        self.place_row(self.row_sink, (right_n - width) // 2)
        self.block_left = min(d.bounds()[0] for d in self.devices)
        self.block_right = max(d.bounds()[2] for d in self.devices)

    def collect_pins(self):
        # Gates to one channel and stubs to the other; a mirrored finger faces down with its gate
        for row, below, above in ((self.row_sink, self.bottom, self.lower), (self.row_n, self.lower, self.gate),
                                  (self.row_p, self.gate, self.top)):
            for device in row:
                geometry = device.geometry
                gate_channel, stub_channel = (below, above) if device.mirror else (above, below)
                pins = [(gate_channel, device.transistor["g"], geometry.gate)]
                pins += list(zip((stub_channel, stub_channel), (device.left_net, device.right_net), geometry.stubs))
                for channel, net, box in pins:
                    from_above = channel is below
                    start = (lambda d, y: lambda: d.to_y(y))(device, box.center().y)
                    channel.pins.append(Pin(net, device.x + box.center().x, from_above, start))

        # Tie the rings of each row to its supply
        self.add_ring_ties(self.row_sink, self.bottom, "vss")
        self.add_ring_ties(sorted(self.row_n, key=lambda d: d.x), self.lower, "vss")
        self.add_ring_ties(sorted(self.row_p, key=lambda d: d.x), self.top, "vdd")

    def place_parts(self):
        # Turn the resistor on its side right of the sink row, its top ring on the lower channel
        self.rz_trans = db.Trans(db.Trans.R90, 0, 0)
        self.rz_turned = self.rz.box.transformed(self.rz_trans)
        rings = region_boxes(self.layout, self.rz.cell, BOUNDARY)
        heads = region_boxes(self.layout, self.rz.cell, MET1)
        if len(rings) != 1 or len(heads) != 2:
            raise LayoutError("the resistor cell must hold one boundary and two met1 heads")
        self.rz_ring = rings[0].transformed(self.rz_trans)
        self.rz_heads = sorted((h.transformed(self.rz_trans) for h in heads), key=lambda h: h.center().x)
        self.rz_x = max(d.bounds()[2] for d in self.row_sink) + BREAK_GAP - self.rz_turned.left
        for net, head in zip((self.resistor["p"], self.resistor["m"]), self.rz_heads):
            start = (lambda h: lambda: self.rz_y + h.center().y)(head)
            self.lower.pins.append(Pin(net, self.rz_x + head.center().x, False, start))

        # Tie the resistor's ring down to the vss track below the sink row
        self.rz_tie_x = self.rz_x + self.rz_ring.left
        self.bottom.pins.append(Pin("vss", self.rz_tie_x, True,
                                    lambda: self.rz_y + self.rz_ring.bottom + MCON_SIZE // 2 + MCON_END))

        # Put the capacitor right of everything, its bottom plate on the sum trunk
        right = max(self.block_right, self.rz_x + self.rz_turned.right)
        self.cz_stack_x = right + COLUMN_GAP
        self.cc_x = self.cz_stack_x + MIM_CLEARANCE - self.cc.box.left
        self.sum_trunk_x = self.cc_x + self.cc.box.right + TRUNK_WIDTH // 2 - PLATE_OVERLAP
        self.lower.extents.setdefault(self.resistor["m"], []).append(self.cz_stack_x)

    def choose_trunks(self):
        # Join channels of one net by met3, clear of the floating-gate wiring
        xs = [p.x for c in self.channels for p in c.pins if p.net in self.floating]
        keep_out = (min(xs) - TRUNK_KEEP_OUT, max(xs) + TRUNK_KEEP_OUT)

        # Lift reset onto the top channel's outer row, where the digit reaches it from above
        # Its gate-channel track lies between two trunks, so no via stack can land on it.
        reset_x = [p.x for p in self.gate.pins if p.net == "reset"]
        if not reset_x:
            raise LayoutError("reset has no pin in the gate channel")
        self.top.extents.setdefault("reset", []).extend(reset_x)
        self.top.outer.add("reset")
        self.join_channels([keep_out], {self.capacitor["bottom"]: self.sum_trunk_x})

    def stack(self):
        # Stack the channels and rows from the bottom
        self.assign_channels()
        self.bottom.y0 = 0
        self.bottom.y1 = self.bottom.height()
        self.stand_row(self.row_sink, self.bottom.y1)
        self.lower.y0 = self.bottom.y1 + max(d.geometry.height for d in self.row_sink)
        self.lower.y1 = self.lower.y0 + self.lower.height()
        self.gate.y0 = self.lower.y1 + max(d.geometry.height for d in self.row_n)
        self.hang_row(self.row_n, self.gate.y0)
        self.gate.y1 = self.gate.y0 + self.gate.height()
        self.stand_row(self.row_p, self.gate.y1)
        self.top.y0 = self.gate.y1 + max(d.geometry.height for d in self.row_p)
        self.top.y1 = self.top.y0 + self.top.height()

        # Sit the resistor's top ring on the lower channel
        self.rz_y = self.lower.y0 - self.rz_turned.top
        if self.rz_y + self.rz_turned.bottom < self.bottom.y1:
            raise LayoutError("the resistor does not fit beside the sink row")

    def draw_devices(self):
        self.draw_row(self.row_sink, False)
        self.draw_row(sorted(self.row_n, key=lambda d: d.x), False, self.breaks)
        self.draw_row(sorted(self.row_p, key=lambda d: d.x), True, {self.p_switches[0]})

    def draw_parts(self):
        canvas = self.canvas

        # Place the resistor and contact its ring
        canvas.cell.insert(db.CellInstArray(self.rz.cell.cell_index(),
                                            db.Trans(db.Trans.R90, snap(self.rz_x), snap(self.rz_y))))
        canvas.square(MCON, self.rz_tie_x, self.rz_y + self.rz_ring.bottom, MCON_SIZE)

        # Stack cz from its track to met4 beside the capacitor
        x = self.cz_stack_x
        y = self.lower.track_y(self.resistor["m"])
        canvas.square(VIA2, x, y, VIA2_SIZE)
        canvas.square(MET3, x, y, EXIT_PAD)
        canvas.square(VIA3, x, y, VIA3_SIZE)
        canvas.square(MET4, x, y, PAD)

        # Place the capacitor with its top plate over the stack and strap them on met4
        self.cc_y = y - self.cc.box.center().y + CAPACITOR_RISE
        canvas.cell.insert(db.CellInstArray(self.cc.cell.cell_index(), db.Trans(snap(self.cc_x), snap(self.cc_y))))
        landing = max(region_boxes(self.layout, self.cc.cell, MET4), key=lambda b: b.area())
        canvas.box(MET4, x - PAD // 2, y - PAD // 2, self.cc_x + landing.left + STRAP_OVERLAP, y + PAD // 2)

    def label_ports(self):
        order = (self.gate, self.lower, self.top, self.bottom)
        for net in self.ports:
            self.label_net(net, order)

    def build(self):
        self.arrange()
        self.place()
        self.place_parts()
        self.collect_pins()
        self.choose_trunks()
        self.stack()
        self.draw_devices()
        self.draw_wiring()
        self.draw_parts()
        self.shield_channel(self.gate, self.row_n + self.row_p)
        self.screen_risers(self.gate)
        self.label_ports()


if __name__ == "__main__":
    sys.exit(run(Builder, "Place and wire the summing amplifier from its sized description."))
