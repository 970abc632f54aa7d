# Carry detector placement and routing

import sys

from placement import (
    BLOCK_SPACE, EXIT_PAD, LI, MCON, MCON_SIZE, MET1, MET2, OUTER_MARGIN, RING_GAP,
    RING_HALF, LI_SPACE, RISER_END, SHIELD_WIDTH, TRACK_GAP, TRACK_WIDTH, TRUNK_KEEP_OUT, TRUNK_PITCH,
    VIA1, VIA1_SIZE, Array, Block, Channel, LayoutError, Pin, column_nets, db, pair_columns, run)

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



class Builder(Block):
    # Places and wires one carry detector

    def __init__(self, circuit, device_folder):
        super().__init__(circuit, device_folder)
        if len(self.floating) != 2:
            raise LayoutError("expected two floating nets, found %d" % len(self.floating))
        if self.unit is None:
            raise LayoutError("missing unit capacitor cell")
        self.top = Channel("top", False)
        self.mid = Channel("middle", True)
        self.bottom = Channel("bottom", True)
        self.channels = (self.top, self.mid, self.bottom)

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
        self.open_floating_rings(self.devices)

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

        # Ring ties to vdd above the p row and vss below the n row
        self.add_ring_ties(self.p_devices, self.top, "vdd")
        self.add_ring_ties(self.n_devices, self.bottom, "vss")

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
        self.join_channels(keep_out)

    def stack(self):
        # Stack the bottom channel, n row, middle channel, p row and top channel
        self.assign_channels()
        self.bottom.y0 = 0
        self.bottom.y1 = self.bottom.height()
        self.mid.y0 = self.bottom.y1 + max(d.geometry.height for d in self.n_devices)
        self.hang_row(self.n_devices, self.mid.y0)
        self.mid.y1 = self.mid.y0 + self.mid.height()
        self.stand_row(self.p_devices, self.mid.y1)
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
        self.draw_row(self.n_devices, False)
        self.draw_row(self.p_devices, True)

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
        self.shield_risers(self.mid, self.devices)

    def label_ports(self):
        # Label the floating gates as well, so that layout checks can find them
        for net in self.ports + self.floating:
            self.label_net(net, (self.top, self.bottom, self.mid))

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


if __name__ == "__main__":
    sys.exit(run(Builder, "Place and wire the carry detector from its sized description."))
