# Summing capacitor array placement and routing

import os
import sys

from placement import (
    MET1, MET2, MET2_LABEL, MET4, PLATE_STRIP, ROW_VIA_DX, TRACK_END, TRACK_WIDTH, TRUNK_PITCH, TRUNK_WIDTH,
    UNIT_SPACE, VIA1, VIA1_SIZE, VIA2, VIA2_SIZE, Block, LayoutError, UnitCell, cell_name, db, load_cell, middle_net,
    run, split_pattern)

MET1_LABEL = (68, 5)
MET4_LABEL = (71, 5)

# Dimensions in nm
LINE_OFFSETS = (-1200, -600, 0, 600, 1200)   # met2 lines under a row of units
MET2_SPACE = 280                             # from the vss plate, which is over 3 um wide
EXIT_LENGTH = 2000                           # floating-gate exit past the dummy ring
TRIM_GAP = 1200                              # ring to trim, past the capm to met3 spacing of 1.34 um
TRIM_SHIFT = 2200                            # inner exit to the trim's bottom plate, past 1.2 um from a shield
JOIN_HALF = 1000                             # half the height of a met4 join between two dummies
LINK_CLEARANCE = 1000                        # bottom link to the other net's spine


class Builder(Block):
    # Places the units of two top-plate nets in one common-centroid grid in a ring of dummies

    def __init__(self, circuit, device_folder):
        super().__init__(circuit, device_folder)
        if self.unit is None:
            raise LayoutError("missing unit capacitor cell")
        if len(self.floating) != 2:
            raise LayoutError("expected two floating nets, found %d" % len(self.floating))
        units = [c for c in circuit["capacitors"] if not c.get("w")]
        trims = [c for c in circuit["capacitors"] if c.get("w")]
        if len(trims) != 1:
            raise LayoutError("expected one trim capacitor, found %d" % len(trims))
        self.trim_spec = trims[0]
        name = cell_name(self.trim_spec["model"], self.trim_spec["w"], self.trim_spec["l"])
        self.trim = UnitCell(self.layout, load_cell(self.layout, os.path.join(device_folder, name + ".gds")))
        self.capacitors = {c["name"]: c for c in units}

        # Give the net with fewer units the middle columns
        groups = {net: [] for net in self.floating}
        for capacitor in units:
            if capacitor["top"] not in groups:
                raise LayoutError("%s: top plate on %s, not a floating net" % (capacitor["name"], capacitor["top"]))
            groups[capacitor["top"]].append((capacitor["name"], int(capacitor["units"])))
        self.inner, self.outer = middle_net(groups)
        trim = self.trim_spec
        if trim["top"] != self.inner:
            raise LayoutError("%s: top plate on %s, not on %s, the net whose exit the trim hangs under"
                              % (trim["name"], trim["top"], self.inner))
        if trim["bottom"] not in self.ports:
            raise LayoutError("%s: bottom plate on %s, which is not a port" % (trim["name"], trim["bottom"]))
        unit = self.unit
        ratio = unit.pitch_y / float(unit.pitch_x)
        self.rows, self.columns, self.inner_columns, self.pattern = split_pattern(
            groups[self.inner], groups[self.outer], ratio)
        print("place: %d x %d units, %s in columns %s, %s beside them, in a ring of dummies"
              % (self.rows, self.columns, self.inner, self.inner_columns, self.outer))
        for row, column in self.free_cells():
            print("place: free cell at row %d, column %d, shorted to %s" % (row, column, self.inner))

    # Grid positions, the dummy ring included

    def origin(self, column, row):
        return (column * self.unit.pitch_x - self.unit.outline.left,
                row * self.unit.pitch_y - self.unit.outline.bottom)

    def is_dummy(self, column, row):
        edge = column in (0, self.columns + 1) or row in (0, self.rows + 1)
        return edge or (row - 1, column - 1) not in self.pattern

    def free_cells(self):
        # Spare cells of the middle columns, as (row, column) of the pattern
        return [(row, column) for row in range(self.rows) for column in self.inner_columns
                if (row, column) not in self.pattern]

    def is_free(self, column, row):
        return (row - 1, column - 1) in self.free_cells()

    def unit_at(self, column, row):
        name = self.pattern.get((row - 1, column - 1))
        return None if name is None else self.capacitors[name]

    def strip_x(self, column):
        landing = self.unit.landing
        return self.origin(column, 0)[0] + (landing.left + landing.right) // 2

    def gap_y(self, row):
        # Middle of the gap above grid row
        return self.origin(0, row)[1] + self.unit.outline.top + UNIT_SPACE // 2

    def build(self):
        self.place_units()
        self.tie_dummies()
        self.join_top_plates()
        self.join_bottom_plates()
        self.place_trim()
        self.draw_shield()
        self.label_ports()

    def place_units(self):
        canvas, unit = self.canvas, self.unit
        for column in range(self.columns + 2):
            for row in range(self.rows + 2):
                x, y = self.origin(column, row)
                canvas.place(unit.cell, x, y)
                if self.is_dummy(column, row):
                    canvas.box(MET4, x + unit.landing.right - 10, y + unit.landing.bottom,
                               x + unit.pickup.left + 10, y + unit.landing.top)

    def tie_dummies(self):
        canvas, unit = self.canvas, self.unit
        via_dx = unit.capm.right + ROW_VIA_DX

        # Drop the ring's top and bottom rows and right column onto the met2 plate
        for column in range(self.columns + 2):
            for row in range(self.rows + 2):
                if row in (0, self.rows + 1) or column == self.columns + 1:
                    x, y = self.origin(column, row)
                    canvas.square(VIA2, x + via_dx, y, VIA2_SIZE)

        # Join the left column on met4, since the row lines pass under it
        for row in range(self.rows + 1):
            x, y = self.origin(0, row)
            next_y = self.origin(0, row + 1)[1]
            canvas.box(MET4, x + unit.pickup.left, y + unit.pickup.top - 10,
                       x + unit.pickup.right, next_y + unit.pickup.bottom + 10)

        # Join spare dummies inside the ring to their outer neighbour
        for (row, column) in [(r + 1, c + 1) for r in range(self.rows) for c in range(self.columns)]:
            if not self.is_dummy(column, row) or self.is_free(column, row):
                continue
            if column == 1:
                left, right = 0, 1
            elif column == self.columns:
                left, right = column, column + 1
            else:
                raise LayoutError("spare cell at row %d, column %d has no dummy beside it" % (row - 1, column - 1))
            x, y = self.origin(left, row)
            next_x = self.origin(right, row)[0]
            canvas.box(MET4, x + unit.pickup.right - 10, y - JOIN_HALF, next_x + unit.landing.left + 10, y + JOIN_HALF)

    def column_rows(self, column, net):
        return [row for row in range(1, self.rows + 1)
                if not self.is_dummy(column, row) and self.unit_at(column, row)["top"] == net]

    def join_top_plates(self):
        canvas, unit = self.canvas, self.unit
        half = PLATE_STRIP // 2
        top_y = self.gap_y(self.rows)
        bottom_y = self.gap_y(0)

        # Run each column's strip to its net's spine
        # The outer net's spine lies in the top gap and the inner net's in the bottom gap. A
        # column whose top cell is spare runs down instead and is linked along the bottom gap.
        spans = {self.outer: [], self.inner: []}
        links = []
        self.links = []
        for column in range(1, self.columns + 1):
            nets = {self.unit_at(column, row)["top"] for row in range(1, self.rows + 1)
                    if not self.is_dummy(column, row)}
            if len(nets) != 1:
                raise LayoutError("column %d holds top plates of %s" % (column - 1, sorted(nets)))
            net = nets.pop()
            rows = self.column_rows(column, net)

            # No vss reaches a free cell between the two halves of the outer net, so the column strip
            # runs over it and its plates, joined like a dummy's, sit on this net; LVS drops it as it
            # drops the ring's dummies.
            if net == self.inner:
                rows = sorted(set(rows) | {row for row in range(1, self.rows + 1) if self.is_free(column, row)})
            if rows != list(range(rows[0], rows[-1] + 1)):
                raise LayoutError("column %d has a spare cell between its units" % (column - 1))
            x = self.strip_x(column)
            low = self.origin(column, rows[0])[1] + unit.landing.bottom
            high = self.origin(column, rows[-1])[1] + unit.landing.top
            if net == self.inner:
                if rows[0] != 1:
                    raise LayoutError("column %d of %s has a spare cell at the bottom" % (column - 1, net))
                canvas.box(MET4, x - half, bottom_y - half, x + half, high)
                spans[net].append(x)
            elif rows[-1] == self.rows:
                canvas.box(MET4, x - half, low, x + half, top_y + half)
                spans[net].append(x)
            else:
                if rows[0] != 1:
                    raise LayoutError("column %d of %s has spare cells at both ends" % (column - 1, net))
                canvas.box(MET4, x - half, bottom_y - half, x + half, high)
                links.append(column)

        # Link short columns to their neighbour toward the middle
        middle = (self.columns + 1) / 2.0
        for column in links:
            other = column - 1 if column > middle else column + 1
            if other in links or self.strip_x(other) not in spans[self.outer]:
                raise LayoutError("column %d has no neighbour to link to" % (column - 1))
            x, other_x = self.strip_x(column), self.strip_x(other)
            rows = self.column_rows(other, self.outer)
            if rows[0] != 1:
                raise LayoutError("column %d cannot reach the bottom gap" % (other - 1))
            canvas.box(MET4, other_x - half, bottom_y - half, other_x + half,
                       self.origin(other, 1)[1] + unit.landing.bottom + 10)
            canvas.box(MET4, min(x, other_x) - half, bottom_y - half, max(x, other_x) + half, bottom_y + half)
            self.links.append((min(x, other_x) - half, max(x, other_x) + half))

        # Draw the spines and leave the ring between two dummies next to the middle
        self.exit_x = self.middle_gap_x()
        ring_top = self.origin(0, self.rows + 1)[1] + unit.outline.top
        ring_bottom = self.origin(0, 0)[1] + unit.outline.bottom
        outer_xs = spans[self.outer] + [self.exit_x]
        canvas.box(MET4, min(outer_xs) - half, top_y - half, max(outer_xs) + half, top_y + half)
        canvas.box(MET4, self.exit_x - half, top_y, self.exit_x + half, ring_top + EXIT_LENGTH)
        inner_xs = spans[self.inner] + [self.exit_x]
        left, right = min(inner_xs) - half, max(inner_xs) + half
        for link in self.links:
            if link[0] < right + LINK_CLEARANCE and left - LINK_CLEARANCE < link[1]:
                raise LayoutError("a link of %s runs next to the spine of %s" % (self.outer, self.inner))
        canvas.box(MET4, left, bottom_y - half, right, bottom_y + half)

        # Hang the trim beside the inner exit, so that the exit runs on down past it to the lower edge,
        # where the digit's shield can rise under it clear of the trim's plates
        trim = self.trim
        self.trim_top = ring_bottom - TRIM_GAP
        self.trim_x = self.exit_x + TRIM_SHIFT - trim.outline.left
        self.trim_y = self.trim_top - trim.outline.top
        landing = trim.landing.moved(self.trim_x, self.trim_y)
        spine_bottom = self.trim_y + trim.capm.bottom
        canvas.box(MET4, self.exit_x - half, spine_bottom, self.exit_x + half, bottom_y)
        stub_y = landing.center().y
        canvas.box(MET4, self.exit_x - half, stub_y - half, landing.center().x, stub_y + half)
        self.exits = {self.outer: (self.exit_x, ring_top + EXIT_LENGTH - half),
                      self.inner: (self.exit_x, spine_bottom + half)}

    def middle_gap_x(self):
        # Centre of the met4 gap between the two ring columns nearest the middle
        unit = self.unit
        column = self.columns // 2 if self.columns % 2 == 0 else (self.columns + 1) // 2
        x = self.origin(column, 0)[0]
        next_x = self.origin(column + 1, 0)[0]
        return (x + unit.pickup.right + next_x + unit.landing.left) // 2

    def row_nets(self, row):
        nets = []
        for column in range(1, self.columns + 1):
            capacitor = self.unit_at(column, row)
            if capacitor is not None and capacitor["bottom"] not in nets:
                nets.append(capacitor["bottom"])
        order = [net for net in self.ports if net in nets]
        if len(order) != len(nets):
            raise LayoutError("row %d has a bottom plate off the ports" % (row - 1))
        if len(order) > len(LINE_OFFSETS):
            raise LayoutError("row %d needs %d met2 lines, more than %d" % (row - 1, len(order), len(LINE_OFFSETS)))
        return order

    def join_bottom_plates(self):
        canvas, unit = self.canvas, self.unit
        bottoms = {c["bottom"] for c in self.capacitors.values()} | {self.trim_spec["bottom"]}
        self.trunk_nets = [net for net in self.ports if net in bottoms]
        self.trunk_x = {net: -(index + 1) * TRUNK_PITCH for index, net in enumerate(self.trunk_nets)}
        self.line_ys = {net: [] for net in self.trunk_nets}

        # Join each row's plates by met2 lines to the trunks on the left
        via_dx = unit.capm.right + ROW_VIA_DX
        for row in range(1, self.rows + 1):
            nets = self.row_nets(row)
            y0 = self.origin(0, row)[1]
            for index, net in enumerate(nets):
                y = y0 + LINE_OFFSETS[index]
                vias = []
                for column in range(1, self.columns + 1):
                    capacitor = self.unit_at(column, row)
                    if capacitor is not None and capacitor["bottom"] == net:
                        x = self.origin(column, row)[0] + via_dx
                        canvas.square(VIA2, x, y, VIA2_SIZE)
                        vias.append(x)
                self.line(net, y, max(vias))

    def line(self, net, y, end_x):
        trunk = self.trunk_x[net]
        self.canvas.box(MET2, trunk - TRACK_END, y - TRACK_WIDTH // 2, end_x + TRACK_END, y + TRACK_WIDTH // 2)
        self.canvas.square(VIA1, trunk, y, VIA1_SIZE)
        self.line_ys[net].append(y)

    def place_trim(self):
        # Place the trim beside the exit of its net and line its bottom plate to the trunk
        canvas, trim = self.canvas, self.trim
        x, y = self.trim_x, self.trim_y
        canvas.place(trim.cell, x, y)
        self.trim_bottom = y + trim.outline.bottom
        self.trim_line_y = y
        via_x = x + trim.capm.right + ROW_VIA_DX
        canvas.square(VIA2, via_x, y, VIA2_SIZE)
        self.line(self.trim_spec["bottom"], y, via_x)

        # Draw the trunks
        for net, x in self.trunk_x.items():
            ys = self.line_ys[net]
            canvas.box(MET1, x - TRUNK_WIDTH // 2, min(ys) - TRACK_END, x + TRUNK_WIDTH // 2, max(ys) + TRACK_END)

    def draw_shield(self):
        # Fill met2 under the array with vss, clear of the row lines
        unit = self.unit
        left = self.origin(0, 0)[0] + unit.outline.left
        right = self.origin(self.columns + 1, 0)[0] + unit.outline.right
        bottom = self.trim_line_y + TRACK_WIDTH // 2 + MET2_SPACE
        top = self.exits[self.outer][1] + PLATE_STRIP // 2 + 10
        shield = db.Region(db.Box(left, bottom, right, top))
        reach = max(LINE_OFFSETS) + TRACK_WIDTH // 2 + MET2_SPACE
        column_left = self.origin(self.columns + 1, 0)[0] + unit.outline.left
        for row in range(1, self.rows + 1):
            y = self.origin(0, row)[1]
            shield -= db.Region(db.Box(left, y - reach, column_left - MET2_SPACE, y + reach))
        for polygon in shield.merged().each():
            self.canvas.cell.shapes(self.canvas.layer(MET2)).insert(polygon)
        self.shield_label = (right - 1000, (bottom + top) // 2)

    def label_ports(self):
        canvas = self.canvas
        for net, (x, y) in self.exits.items():
            canvas.text(MET4_LABEL, net, x, y)
        for net, x in self.trunk_x.items():
            canvas.text(MET1_LABEL, net, x, max(self.line_ys[net]))
        canvas.text(MET2_LABEL, "vss", *self.shield_label)


if __name__ == "__main__":
    sys.exit(run(Builder, "Place and wire the summing capacitor array from its sized description."))
