"""Capacitor-array, guard-ring and shield layout checks."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from karsum import layout_check
from simulation import run_main

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"

# Layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Sketched fingers and rings, in um
FINGER_WIDTH = 2.0
FINGER_LENGTH = 0.5
RING_WIDTH = 0.34
RING_HALF_WIDTH = 1.3
RING_GAP = 0.4
PITCH = 2 * RING_HALF_WIDTH + RING_GAP
RING_BOTTOM = -0.7
RING_TOP = 3.0
IMPLANT_MARGIN = 0.125

PAIR_ROW = ["dummy", "A", "B", "B", "A", "A", "B", "B", "A", "dummy"]
FINGERS = {
    "A": ("fg_minus", "cs", "d1"),
    "B": ("fg_plus", "cs", "o1"),
    "dummy": ("vss", "vss", "vss"),
    "tail": ("ibias", "vss", "cs"),
}

FINDING = re.compile(r"^finding: (\S+) (\S+) uncovered at "
                     r"\(([-\d.]+), ([-\d.]+); ([-\d.]+), ([-\d.]+)\) um, ([\d.]+) um2$")
BEST = re.compile(r"best at \(([-\d.]+), ([-\d.]+); ([-\d.]+), ([-\d.]+)\) um")


# Running the check

def check(*arguments):
    # Run the command line in this process and return its exit status and lines
    status, lines = run_main(layout_check.main, "layout_check", *arguments)
    assert lines, "the check printed nothing"
    return status, lines


def assert_pass(status, lines):
    assert lines[-1].endswith(" PASS"), "expected PASS, got:\n" + "\n".join(lines)
    assert status == 0
    assert not [line for line in lines if line.startswith("finding:")]


def assert_fail(status, lines, *expected):
    verdict = re.match(r"^layout_check: \S+ \S+ FAIL \((\d+) findings\)$", lines[-1])
    assert verdict, "expected FAIL, got:\n" + "\n".join(lines)
    assert status == 1
    findings = [line for line in lines if line.startswith("finding:")]
    assert len(findings) == int(verdict.group(1)), "the FAIL line miscounts the findings"
    for text in expected:
        assert any(text in line for line in findings), f"no finding says {text!r}:\n" + "\n".join(lines)
    return findings


def uncovered(lines, net=None, layer=None):
    pieces = []
    for line in lines:
        match = FINDING.match(line)
        if match and (net is None or match.group(1) == net) and (layer is None or match.group(2) == layer):
            pieces.append((match.group(1), match.group(2), tuple(float(v) for v in match.group(3, 4, 5, 6)),
                           float(match.group(7))))
    return pieces


def built(cell):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing; make layout builds it before the tests"
    return path


# Sketched layouts

class Sketch:
    # A flat top cell drawn in um

    def __init__(self, name="sketch"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def index(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.index(spec)).insert(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))

    def label(self, spec, text, x, y):
        point = db.DPoint(x, y).to_itype(self.layout.dbu)
        self.cell.shapes(self.index(LABEL[spec])).insert(db.Text(text, db.Trans(point.x, point.y)))

    def cut(self, spec, x0, y0, x1, y1):
        remove(self.layout, self.cell, spec, db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def remove(layout, cell, spec, region):
    shapes = cell.shapes(layout.layer(*spec))
    kept = db.Region(shapes) - region
    shapes.clear(db.Shapes.SRegions)
    shapes.insert(kept)


def add(layout, cell, spec, region):
    cell.shapes(layout.layer(*spec)).insert(region)


def nfet(sketch, x, gate, source, drain):
    # Draw one finger with its terminals labelled on li
    half = FINGER_LENGTH / 2
    sketch.box(DIFF, x - half - 0.5, 0, x + half + 0.5, FINGER_WIDTH)
    sketch.box(NSDM, x - half - 0.625, -0.125, x + half + 0.625, FINGER_WIDTH + 0.125)
    sketch.box(POLY, x - half, -0.13, x + half, FINGER_WIDTH + 0.55)
    sketch.box(LICON, x - 0.085, FINGER_WIDTH + 0.3, x + 0.085, FINGER_WIDTH + 0.47)
    sketch.box(LI, x - 0.15, FINGER_WIDTH + 0.25, x + 0.15, FINGER_WIDTH + 0.52)
    sketch.label(LI, gate, x, FINGER_WIDTH + 0.38)
    for side, net in ((-1, source), (1, drain)):
        centre = x + side * (half + 0.25)
        sketch.box(LICON, centre - 0.085, FINGER_WIDTH / 2 - 0.085, centre + 0.085, FINGER_WIDTH / 2 + 0.085)
        sketch.box(LI, centre - 0.1, 0.2, centre + 0.1, FINGER_WIDTH - 0.2)
        sketch.label(LI, net, centre, FINGER_WIDTH / 2)


def ring(sketch, x, net):
    # Draw a p+ tap ring around the finger at x, contacted and labelled on its bottom side
    x0, x1 = x - RING_HALF_WIDTH, x + RING_HALF_WIDTH
    sides = [(x0, RING_BOTTOM, x1, RING_BOTTOM + RING_WIDTH), (x0, RING_TOP - RING_WIDTH, x1, RING_TOP),
             (x0, RING_BOTTOM, x0 + RING_WIDTH, RING_TOP), (x1 - RING_WIDTH, RING_BOTTOM, x1, RING_TOP)]
    for side in sides:
        sketch.box(TAP, *side)
        sketch.box(LI, *side)
        sketch.box(PSDM, side[0] - IMPLANT_MARGIN, side[1] - IMPLANT_MARGIN,
                   side[2] + IMPLANT_MARGIN, side[3] + IMPLANT_MARGIN)
    y = RING_BOTTOM + RING_WIDTH / 2
    sketch.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if net:
        sketch.label(LI, net, x, y)


def bridge(sketch, left_x, right_x):
    # Join the rings of two neighbouring fingers across their gap
    x0, x1 = left_x + RING_HALF_WIDTH - RING_WIDTH / 2, right_x - RING_HALF_WIDTH + RING_WIDTH / 2
    sketch.box(TAP, x0, RING_BOTTOM, x1, RING_TOP)
    sketch.box(LI, x0, RING_BOTTOM, x1, RING_TOP)
    sketch.box(PSDM, x0, RING_BOTTOM - IMPLANT_MARGIN, x1, RING_TOP + IMPLANT_MARGIN)


def block(sketch, kinds, x, net="vss"):
    # Draw a row of bridged fingers and return their centres
    centres = [x + index * PITCH for index in range(len(kinds))]
    for kind, centre in zip(kinds, centres):
        nfet(sketch, centre, *(FINGERS[kind] if isinstance(kind, str) else kind))
        ring(sketch, centre, net)
    for left, right in zip(centres, centres[1:]):
        bridge(sketch, left, right)
    return centres


def amplifier_sketch(ring_net="vss", extra=None):
    # Pair block in ABBAABBA order with end dummies, and the tail in its own ring beside it
    sketch = Sketch("summing_amp")
    centres = block(sketch, PAIR_ROW, 0.0, ring_net)
    tail_x = centres[-1] + PITCH
    nfet(sketch, tail_x, *FINGERS["tail"])
    ring(sketch, tail_x, "vss")
    if extra:
        extra(sketch, centres)
    return sketch, centres, tail_x


# Changes to a copy of an amplifier layout, sketched or built

def flat_copy(source):
    layout = db.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{source} must hold one top cell"
    layout.flatten(tops[0].cell_index(), -1, True)
    return layout, tops[0]


def extraction_of(path):
    return layout_check.Extraction(*layout_check.load_top(path))


def p_rings(layout, cell):
    def flat(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return list(((flat(TAP) & flat(PSDM)) - flat(NWELL)).merged().each())


def hull_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def pair_fingers(extraction, inputs=("fg_plus", "fg_minus")):
    nets = [net for name in inputs for net in extraction.nets_named(name)]
    return [finger for finger in extraction.transistors
            if finger.kind == "n" and layout_check.is_in(nets, finger.gate)]


def pair_ring(layout, cell, fingers):
    # The ring whose hull holds the most input fingers
    def held(polygon):
        hull = hull_of(polygon)
        return sum(1 for finger in fingers if (finger.gate_region - hull).is_empty())
    best = max(p_rings(layout, cell), key=held)
    assert held(best) == len(fingers), "no ring holds every input finger, so the copy can't be made"
    return best


def cut_ring_gap(source, target):
    # Cut a slot through the outer side of the ring next to the input finger nearest the edge
    extraction = extraction_of(source)
    layout, cell = flat_copy(source)
    fingers = pair_fingers(extraction)
    polygon = pair_ring(layout, cell, fingers)
    outer = polygon.bbox()
    finger = min(fingers, key=lambda f: (f.centre.y - outer.bottom, f.centre.x))
    holes = [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
    hole = next(h.bbox() for h in holes if (finger.gate_region - db.Region(h)).is_empty())
    x = finger.centre.x
    slot = db.Region(db.Box(x - 100, outer.bottom - 50, x + 100, hole.bottom + 10))
    for spec in (TAP, LI):
        remove(layout, cell, spec, slot)
    layout.write(str(target))
    print(f"cut a 0.2 um slot at x = {x / 1000:.3f} um through the ring's outer side")
    return finger


def retie_ring(source, target, port="vref"):
    # Take the pair's ring off its ground contacts and label its new li with another port
    extraction = extraction_of(source)
    layout, cell = flat_copy(source)
    polygon = pair_ring(layout, cell, pair_fingers(extraction))
    footprint = db.Region(polygon)
    for spec in (LI, MCON):
        touching = db.Region(cell.begin_shapes_rec(layout.layer(*spec))).interacting(footprint)
        remove(layout, cell, spec, touching)
    labels = cell.shapes(layout.layer(*LABEL[LI]))
    for shape in list(labels.each()):
        if shape.is_text() and polygon.inside(shape.text_pos):
            labels.erase(shape)
    new_li = footprint.sized(-50)
    add(layout, cell, LI, new_li)
    corner = next(new_li.each()).bbox()
    point = db.Point(corner.left + 60, corner.bottom + 60)
    cell.shapes(layout.layer(*LABEL[LI])).insert(db.Text(port, db.Trans(point.x, point.y)))
    layout.write(str(target))
    print(f"moved the pair's ring to {port}")


def bridge_to_tail(source, target, tail_gate="ibias"):
    # Join the pair's ring to the nearest ring that holds a finger gated by the tail's bias
    extraction = extraction_of(source)
    layout, cell = flat_copy(source)
    polygon = pair_ring(layout, cell, pair_fingers(extraction))
    tail_nets = extraction.nets_named(tail_gate)
    tails = [f for f in extraction.transistors if f.kind == "n" and layout_check.is_in(tail_nets, f.gate)]

    def holds_tail(other):
        hull = hull_of(other)
        return any((f.gate_region - hull).is_empty() for f in tails)
    pair_box = polygon.bbox()
    others = [p for p in p_rings(layout, cell) if p.bbox() != pair_box and holds_tail(p)]
    assert others, f"no ring holds a finger gated by {tail_gate}"

    def gap(other):
        box = other.bbox()
        return max(box.left - pair_box.right, pair_box.left - box.right, box.bottom - pair_box.top,
                   pair_box.bottom - box.top)
    tail = min(others, key=gap).bbox()
    if tail.left >= pair_box.right or tail.right <= pair_box.left:
        x0, x1 = sorted((pair_box.right, tail.left) if tail.left >= pair_box.right else (tail.right, pair_box.left))
        span = db.Box(x0 - 50, max(tail.bottom, pair_box.bottom), x1 + 50, min(tail.top, pair_box.top))
    else:
        y0, y1 = sorted((pair_box.top, tail.bottom) if tail.bottom >= pair_box.top else (tail.top, pair_box.bottom))
        span = db.Box(max(tail.left, pair_box.left), y0 - 50, min(tail.right, pair_box.right), y1 + 50)
    for spec in (TAP, LI):
        add(layout, cell, spec, db.Region(span))
    add(layout, cell, PSDM, db.Region(span).sized(125))
    layout.write(str(target))
    print(f"bridged the pair's ring to the tail's ring with {span}")


def amplifier_source(kind, tmp_path):
    if kind == "sketch":
        return amplifier_sketch()[0].write(tmp_path / "summing_amp.gds")
    return built("summing_amp")


# Guard ring on sketches

def test_guard_ring_sketch_passes(tmp_path):
    path = amplifier_sketch()[0].write(tmp_path / "pair.gds")
    status, lines = check("guard-ring", path)
    assert_pass(status, lines)
    assert "guard-ring: 4 input fingers with gate fg_plus" in lines
    assert "guard-ring: 4 input fingers with gate fg_minus" in lines
    assert any("2 dummy fingers" in line for line in lines)


@pytest.mark.parametrize("kind", ["sketch", "summing_amp"])
def test_guard_ring_with_gap_fails(tmp_path, kind):
    source = amplifier_source(kind, tmp_path)
    target = tmp_path / "gap.gds"
    finger = cut_ring_gap(source, target)
    status, lines = check("guard-ring", target)
    position = "(%.3f, %.3f)" % (finger.centre.x / 1000, finger.centre.y / 1000)
    assert_fail(status, lines, f"at {position} outside every ring")


@pytest.mark.parametrize("kind", ["sketch", "summing_amp"])
def test_guard_ring_on_another_net_fails(tmp_path, kind):
    source = amplifier_source(kind, tmp_path)
    target = tmp_path / "retied.gds"
    retie_ring(source, target, "vref")
    status, lines = check("guard-ring", target)
    assert_fail(status, lines, "on net vref, not vss")


@pytest.mark.parametrize("kind", ["sketch", "summing_amp"])
def test_guard_ring_around_tail_fails(tmp_path, kind):
    source = amplifier_source(kind, tmp_path)
    target = tmp_path / "bridged.gds"
    bridge_to_tail(source, target)
    status, lines = check("guard-ring", target)
    assert_fail(status, lines, "device with gate ibias at")


def test_guard_ring_sketch_tail_position(tmp_path):
    sketch, centres, tail_x = amplifier_sketch()
    bridge(sketch, centres[-1], tail_x)
    status, lines = check("guard-ring", sketch.write(tmp_path / "tail.gds"))
    assert_fail(status, lines, "device with gate ibias at (%.3f, 1.000) inside the ring" % tail_x)


def test_guard_ring_sketch_wrong_label_names_net(tmp_path):
    sketch = amplifier_sketch(ring_net="vref")[0]
    status, lines = check("guard-ring", sketch.write(tmp_path / "vref.gds"))
    assert_fail(status, lines, "on net vref, not vss")


def test_guard_ring_open_rings_fail(tmp_path):
    # Every finger's ring is cut, so the block's tap has no hole left and holds nothing
    sketch, centres, _ = amplifier_sketch()
    for x in centres:
        sketch.cut(TAP, x - 0.1, RING_BOTTOM - 0.1, x + 0.1, RING_BOTTOM + RING_WIDTH)
    status, lines = check("guard-ring", sketch.write(tmp_path / "open.gds"))
    findings = assert_fail(status, lines, "ring not closed",
                           "input finger with gate fg_minus at (3.000, 1.000) outside every ring")
    assert len(findings) == 1 + len(centres), "expected one line for the ring and one for each finger"


def test_guard_ring_grounded_finger_on_other_net_is_no_dummy(tmp_path):
    # A finger with its gate on vss but its drain on vref is another device, not a dummy
    sketch = Sketch("summing_amp")
    centres = block(sketch, PAIR_ROW[:-1] + [("vss", "vss", "vref")], 0.0)
    status, lines = check("guard-ring", sketch.write(tmp_path / "stray.gds"))
    assert any("1 dummy fingers" in line for line in lines)
    assert_fail(status, lines, "device with gate vss at (%.3f, 1.000) inside the ring" % centres[-1])


def test_guard_ring_dummy_outside_fails(tmp_path):
    # The right dummy has its own ring, apart from the pair's
    sketch = Sketch("summing_amp")
    centres = block(sketch, PAIR_ROW[:-1], 0.0)
    dummy_x = centres[-1] + PITCH
    nfet(sketch, dummy_x, *FINGERS["dummy"])
    ring(sketch, dummy_x, "vss")
    status, lines = check("guard-ring", sketch.write(tmp_path / "dummy.gds"))
    assert_fail(status, lines, "dummy finger at (%.3f, 1.000) outside the best ring" % dummy_x)


def test_guard_ring_resistor_inside_fails(tmp_path):
    def resistor(sketch, centres):
        x = centres[0] - PITCH
        ring(sketch, x, "vss")
        bridge(sketch, x, centres[0])
        sketch.box(POLY, x - 0.175, 0, x + 0.175, 2.2)
        sketch.box(POLY_RES, x - 0.175, 0.4, x + 0.175, 1.8)
    status, lines = check("guard-ring", amplifier_sketch(extra=resistor)[0].write(tmp_path / "resistor.gds"))
    x = -PITCH
    assert_fail(status, lines,
                "poly resistor body at (%.3f, 0.400; %.3f, 1.800) um inside the ring" % (x - 0.175, x + 0.175))


def test_guard_ring_plate_inside_fails(tmp_path):
    sketch = Sketch("summing_amp")
    centres = block(sketch, PAIR_ROW, 0.0)
    x = centres[-1] + PITCH
    ring(sketch, x, "vss")
    bridge(sketch, centres[-1], x)
    sketch.box(CAPM, x - 0.5, 0.5, x + 0.5, 1.5)
    status, lines = check("guard-ring", sketch.write(tmp_path / "plate.gds"))
    assert_fail(status, lines, "MIM top plate at (%.3f, 0.500; %.3f, 1.500) um inside the ring" % (x - 0.5, x + 0.5))


def test_guard_ring_no_ring_fails(tmp_path):
    sketch = Sketch("summing_amp")
    for index, kind in enumerate(PAIR_ROW):
        nfet(sketch, index * PITCH, *FINGERS[kind])
    sketch.label(LI, "vss", -5, -5)
    sketch.box(LI, -5.2, -5.2, -4.8, -4.8)
    status, lines = check("guard-ring", sketch.write(tmp_path / "bare.gds"))
    assert_fail(status, lines, "no ring encloses the input fingers")


@pytest.mark.parametrize("big_on_left", [True, False], ids=["big_left", "big_right"])
def test_guard_ring_best_candidate_in_both_orders(tmp_path, big_on_left):
    # Two rings hold three and one input fingers, and the three-finger ring is judged
    sketch = Sketch("summing_amp")
    big, small = ["A", "B", "A"], ["B"]
    if big_on_left:
        big_centres = block(sketch, big, 0.0)
        small_centres = block(sketch, small, 4 * PITCH)
    else:
        small_centres = block(sketch, small, 0.0)
        big_centres = block(sketch, big, 2 * PITCH)
    status, lines = check("guard-ring", sketch.write(tmp_path / "two.gds"))
    best = next(BEST.search(line) for line in lines if BEST.search(line))
    left = float(best.group(1))
    assert left == pytest.approx(big_centres[0] - RING_HALF_WIDTH), f"judged the wrong ring: {best.group(0)}"
    assert_fail(status, lines,
                "input finger with gate fg_plus at (%.3f, 1.000) outside the best ring" % small_centres[0])


def test_guard_ring_unknown_input_fails(tmp_path):
    path = amplifier_sketch()[0].write(tmp_path / "pair.gds")
    status, lines = check("guard-ring", path, "--inputs", "fg_plus", "fg_none")
    assert_fail(status, lines, "net fg_none has no label")


def test_guard_ring_input_gating_nothing_fails(tmp_path):
    path = amplifier_sketch()[0].write(tmp_path / "pair.gds")
    status, lines = check("guard-ring", path, "--inputs", "fg_plus", "cs")
    assert_fail(status, lines, "no nfet has its gate on cs")


# Shield on sketches

def shield_plate(sketch, x0, y0, x1, y1, spec, hole=None):
    # Draw a ground plate with an optional hole and label it away from the hole
    plate = db.Region(db.DBox(x0, y0, x1, y1).to_itype(0.001))
    if hole:
        plate -= db.Region(db.DBox(*hole).to_itype(0.001))
    add(sketch.layout, sketch.cell, spec, plate)
    sketch.label(spec, "vss", x0 + 0.05, y0 + 0.05)


def test_shield_hand_figure(tmp_path):
    # A 1 um x 10 um met2 route over a met1 plate with a 1 um x 2 um hole leaves 2 um2 uncovered
    sketch = Sketch("shield")
    sketch.box(MET2, 0, 0, 10, 1)
    sketch.label(MET2, "fg_h", 9, 0.5)
    shield_plate(sketch, -1, -1, 11, 2, MET1, hole=(4, 0, 6, 1))
    status, lines = check("shield", sketch.write(tmp_path / "hand.gds"), "--floating", "fg_h")
    assert_fail(status, lines)
    assert uncovered(lines) == [("fg_h", "met2", (4.0, 0.0, 6.0, 1.0), 2.0)], "expected 2 um2 at x = 4 to 6 um"


def test_shield_plate_above_does_not_count(tmp_path):
    sketch = Sketch("shield")
    sketch.box(MET1, 0, 0, 10, 1)
    sketch.label(MET1, "fg_h", 9, 0.5)
    shield_plate(sketch, -1, -1, 11, 2, MET2)
    status, lines = check("shield", sketch.write(tmp_path / "above.gds"), "--floating", "fg_h")
    assert_fail(status, lines)
    assert uncovered(lines) == [("fg_h", "met1", (0.0, 0.0, 10.0, 1.0), 10.0)]


def test_shield_plate_below_passes(tmp_path):
    sketch = Sketch("shield")
    sketch.box(MET2, 0, 0, 10, 1)
    sketch.label(MET2, "fg_h", 9, 0.5)
    shield_plate(sketch, -1, -1, 11, 2, LI)
    status, lines = check("shield", sketch.write(tmp_path / "below.gds"), "--floating", "fg_h")
    assert_pass(status, lines)


def switch_sketch(hole=None):
    # An n switch with its drain on fg_s, whose met1 route leaves to the right over a ground li plate
    sketch = Sketch("switch")
    sketch.box(DIFF, 0, 0, 1.5, 1)
    sketch.box(POLY, 0.675, -0.13, 0.825, 1.13)
    sketch.box(LICON, 1.115, 0.415, 1.285, 0.585)
    sketch.box(LI, 1.1, 0.4, 1.3, 0.6)
    sketch.box(MCON, 1.115, 0.415, 1.285, 0.585)
    sketch.box(MET1, 1.05, 0.35, 5, 0.65)
    sketch.label(MET1, "fg_s", 4.5, 0.5)
    shield_plate(sketch, 1.5, -0.5, 6, 1.5, LI, hole=hole)
    return sketch


def test_shield_switch_sketch_passes(tmp_path):
    status, lines = check("shield", switch_sketch().write(tmp_path / "switch.gds"), "--floating", "fg_s")
    assert_pass(status, lines)


def test_shield_hole_just_past_margin_fails(tmp_path):
    # A hole 0.25 um to 0.45 um from the switch's diffusion is judged in full
    sketch = switch_sketch(hole=(1.75, 0.3, 1.95, 0.7))
    status, lines = check("shield", sketch.write(tmp_path / "past.gds"), "--floating", "fg_s")
    assert_fail(status, lines)
    assert uncovered(lines) == [("fg_s", "met1", (1.75, 0.35, 1.95, 0.65), 0.06)]


def test_shield_hole_inside_margin_passes(tmp_path):
    # A hole ending 0.15 um from the switch's diffusion lies in the device terminal's margin
    sketch = switch_sketch(hole=(1.55, 0.3, 1.65, 0.7))
    status, lines = check("shield", sketch.write(tmp_path / "inside.gds"), "--floating", "fg_s")
    assert_pass(status, lines)


def test_shield_margin_is_exactly_0p2(tmp_path):
    # A hole from 0.15 um to 0.35 um is reported from 0.2 um on
    sketch = switch_sketch(hole=(1.65, 0.3, 1.85, 0.7))
    status, lines = check("shield", sketch.write(tmp_path / "edge.gds"), "--floating", "fg_s")
    assert_fail(status, lines)
    assert uncovered(lines) == [("fg_s", "met1", (1.7, 0.35, 1.85, 0.65), 0.045)]


def gate_sketch(poly_top):
    # An n finger gated by fg_g, whose poly runs up to poly_top over a ground tap from y = 2.5 um
    sketch = Sketch("gate")
    sketch.box(DIFF, 0, 0, 1.5, 1)
    sketch.box(POLY, 0.5, -0.6, 1.0, poly_top)
    sketch.box(LICON, 0.665, -0.55, 0.835, -0.38)
    sketch.box(LI, 0.6, -0.6, 0.9, -0.33)
    sketch.label(LI, "fg_g", 0.75, -0.45)
    sketch.box(TAP, -1, 2.5, 2.5, 3.5)
    sketch.box(LICON, 2.2, 3.0, 2.37, 3.17)
    sketch.box(LI, 2.1, 2.9, 2.45, 3.3)
    sketch.label(LI, "vss", 2.28, 3.08)
    return sketch


def test_shield_gate_poly_within_reach_passes(tmp_path):
    # Gate poly ending 1.15 um past the diffusion lies within 1 um plus the 0.2 um margin
    status, lines = check("shield", gate_sketch(2.15).write(tmp_path / "short.gds"), "--floating", "fg_g")
    assert_pass(status, lines)


def test_shield_gate_poly_past_reach_fails(tmp_path):
    # Gate poly from 1.2 um past the diffusion is routing, and the ground tap covers it from 2.5 um
    status, lines = check("shield", gate_sketch(3.0).write(tmp_path / "long.gds"), "--floating", "fg_g")
    assert_fail(status, lines)
    assert uncovered(lines) == [("fg_g", "poly", (0.5, 2.2, 1.0, 2.5), 0.15)]


@pytest.mark.parametrize("gap, exempt", [(3.9, True), (4.1, False)])
def test_shield_array_cluster_limit(tmp_path, gap, exempt):
    # Plates closer than twice the 2 um growth form one array, whose bounding box is exempt
    sketch = Sketch("arrays")
    sketch.box(CAPM, 0, 0, 2, 2)
    sketch.box(CAPM, 2 + gap, 0, 4 + gap, 2)
    sketch.box(MET4, 2, 0.5, 2 + gap, 1.5)
    sketch.label(MET4, "fg_c", 3, 1)
    sketch.box(LI, -1, -1, -0.5, -0.5)
    sketch.label(LI, "vss", -0.75, -0.75)
    status, lines = check("shield", sketch.write(tmp_path / "arrays.gds"), "--floating", "fg_c")
    if exempt:
        assert_pass(status, lines)
    else:
        assert_fail(status, lines)
        assert uncovered(lines) == [("fg_c", "met4", (2.0, 0.5, 2 + gap, 1.5), pytest.approx(gap))]


def test_shield_unknown_net_fails(tmp_path):
    path = switch_sketch().write(tmp_path / "switch.gds")
    status, lines = check("shield", path, "--floating", "fg_s", "fg_none")
    assert_fail(status, lines, "net fg_none has no label")


# Capacitor arrays on sketches

UNIT_PITCH_X = 5.0
UNIT_PITCH_Y = 4.0
UNIT_SIDE = 2.0
DUMMY = "vss:vss"

# Rows of active cells, top row first: a bottom-plate net on top plate fg, top:bottom, or - for an empty cell
CENTRED = ["a b d b a",
           "b a s a b",
           "a b e b a"]
CROSSED = ["a b b a",
           "b a a b",
           "a b b a"]
SIDE_BY_SIDE = ["a a b b",
                "a a b b",
                "a a b b"]


def transposed(rows):
    cells = [row.split() for row in rows]
    return [" ".join(column) for column in zip(*cells)]


def array_cells(rows, ring=True):
    # Map (column, row) from the bottom left to top:bottom, with the active cells inside a ring of dummies
    cells = [row.split() for row in rows]
    columns, height = len(cells[0]), len(cells)
    grid = {}
    for row, names in enumerate(cells):
        for column, name in enumerate(names):
            if name != "-":
                grid[(column + 1, height - row)] = name if ":" in name else "fg:" + name
    if ring:
        for column in range(columns + 2):
            for row in range(height + 2):
                if column in (0, columns + 1) or row in (0, height + 1):
                    grid[(column, row)] = DUMMY
    return grid


def mim_unit(sketch, x, y, nets, side=UNIT_SIDE):
    # Draw one unit, its top plate labelled on met4 and its bottom plate on met3 (an empty name stays unlabelled)
    top, bottom = nets.split(":")
    half = side / 2
    sketch.box(MET3, x - half - 0.5, y - half - 0.5, x + half + 0.5, y + half + 0.5)
    sketch.box(CAPM, x - half, y - half, x + half, y + half)
    sketch.box(VIA3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sketch.box(MET4, x - half + 0.2, y - half + 0.2, x + half - 0.2, y + half - 0.2)
    if top:
        sketch.label(MET4, top, x, y)
    if bottom:
        sketch.label(MET3, bottom, x + half + 0.25, y)


def draw_array(sketch, grid, x0=0.0, y0=0.0):
    for (column, row), nets in grid.items():
        mim_unit(sketch, x0 + column * UNIT_PITCH_X, y0 + row * UNIT_PITCH_Y, nets)


def array_sketch(rows, ring=True, change=None):
    sketch = Sketch("array")
    grid = array_cells(rows, ring)
    if change:
        grid.update(change)
        grid = {cell: nets for cell, nets in grid.items() if nets is not None}
    draw_array(sketch, grid)
    return sketch


def strap_plates(sketch, column, row):
    # Join a unit's bottom plate to its top plate through via3 and met4 beside the capm
    x, y = column * UNIT_PITCH_X, row * UNIT_PITCH_Y
    half = UNIT_SIDE / 2
    sketch.box(VIA3, x - half - 0.4, y - 0.1, x - half - 0.2, y + 0.1)
    sketch.box(MET4, x - half - 0.45, y - 0.2, x - half + 0.3, y + 0.2)


def array_check(kind, sketch, path, *options):
    return check(kind, sketch.write(path), *options)


@pytest.mark.parametrize("kind", ["common-centroid", "dummies"])
def test_array_sketch_passes(tmp_path, kind):
    # Array of 5 x 3 active units in a ring of 20 dummies, centred at (3, 2) pitches
    status, lines = array_check(kind, array_sketch(CENTRED), tmp_path / "centred.gds")
    assert_pass(status, lines)
    assert f"{kind}: 35 MIM units of 2.000 x 2.000 um" in lines
    assert f"{kind}: array at (15.000, 8.000) um: 7 x 5 grid at 5.000 x 4.000 um pitch, 20 dummies, " \
           "groups 6 fg/a, 6 fg/b, 1 fg/d, 1 fg/e, 1 fg/s" in lines


@pytest.mark.parametrize("axis", ["x", "y"])
def test_common_centroid_group_one_pitch_off_fails(tmp_path, axis):
    # Groups a and b swap half their bottom plates, so each centroid moves one pitch
    status, lines = array_check("common-centroid", array_sketch(CROSSED), tmp_path / "crossed.gds")
    assert_pass(status, lines)
    rows = SIDE_BY_SIDE if axis == "x" else transposed(SIDE_BY_SIDE)
    status, lines = array_check("common-centroid", array_sketch(rows), tmp_path / "moved.gds")
    if axis == "x":
        expected = [("a", "(-5.000, 0.000)", "(-1.00, 0.00)"), ("b", "(5.000, 0.000)", "(1.00, 0.00)")]
    else:
        expected = [("a", "(0.000, 4.000)", "(0.00, 1.00)"), ("b", "(0.000, -4.000)", "(0.00, -1.00)")]
    findings = assert_fail(status, lines, *(f"group fg/{group} of 6 units has its centroid {offset} um off the "
                                            f"centre, {pitches} pitches, more than a quarter pitch along {axis}"
                                            for group, offset, pitches in expected))
    assert len(findings) == 2


# Group of 25 on 9 x 3 cells with two cells empty in the middle row, giving a centroid of 6/25 or 7/25 pitch,
# and a group of four whose centroid is exactly a quarter pitch off
NEAR_QUARTER = {"pass": ["a a a a a a a a a", "- a - a a a a a a", "a a a a a a a a a"],
                "fail": ["a a a a a a a a a", "- - a a a a a a a", "a a a a a a a a a"],
                "exact": ["- - a", "a a -", "- - a"]}


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("case", ["pass", "exact", "fail"])
def test_common_centroid_quarter_pitch_limit(tmp_path, case, axis):
    rows = NEAR_QUARTER[case] if axis == "x" else transposed(NEAR_QUARTER[case])
    status, lines = array_check("common-centroid", array_sketch(rows), tmp_path / "quarter.gds")
    if case != "fail":
        assert_pass(status, lines)
        return
    offset = "(1.400, 0.000)" if axis == "x" else "(0.000, -1.120)"
    pitches = "(0.28, 0.00)" if axis == "x" else "(0.00, -0.28)"
    findings = assert_fail(status, lines, f"group fg/a of 25 units has its centroid {offset} um off the centre, "
                                          f"{pitches} pitches, more than a quarter pitch along {axis}")
    assert len(findings) == 1


# Singles d and e mirrored through the centre, 1.5 pitches out on four columns or 2 pitches out on five
SINGLE_REACH = {"pass": ["- - - -", "e - - d", "- - - -"],
                "fail": ["- - - - -", "e - - - d", "- - - - -"]}


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("case", ["pass", "fail"])
def test_common_centroid_single_reach_limit(tmp_path, case, axis):
    rows = SINGLE_REACH[case] if axis == "x" else transposed(SINGLE_REACH[case])
    status, lines = array_check("common-centroid", array_sketch(rows), tmp_path / "reach.gds")
    if case == "pass":
        assert_pass(status, lines)
        return
    pitches = {"x": ("(2.00, 0.00)", "(-2.00, 0.00)"), "y": ("(0.00, -2.00)", "(0.00, 2.00)")}[axis]
    findings = assert_fail(status, lines, *(f"single fg/{name} at" for name in "de"))
    assert all(f"pitches from the centre, more than 1.5 along {axis}" in line for line in findings)
    assert sorted(line.split(" is ")[1].split(" pitches")[0] for line in findings) == sorted(pitches)


# The single e below the centre is replaced
MIRRORS = {"empty": ("-", "is empty"),
           "dummy": (DUMMY, "holds a dummy"),
           "other_top": ("fg_other:e", "holds single fg_other/e on another top-plate net"),
           "group": ("a", "holds a unit of group fg/a (7 units)")}


@pytest.mark.parametrize("case", list(MIRRORS))
def test_common_centroid_single_without_mirror_fails(tmp_path, case):
    replacement, held = MIRRORS[case]
    rows = [CENTRED[0], CENTRED[1], CENTRED[2].replace(" e ", f" {replacement} ")]
    status, lines = array_check("common-centroid", array_sketch(rows), tmp_path / "mirror.gds")
    assert_fail(status, lines, "array at (15.000, 8.000) um: single fg/d at (15.000, 12.000) um has no partner, "
                               f"its mirror at (15.000, 4.000) um {held}")


# Group a of 7 units whose odd unit is mirrored by a unit with both plates on fg, as the summing array's
# free middle cell mirrors Ce's
BESIDE_SHORTED = ["a b b a",
                  "a fg:fg a a",
                  "a b b a"]


def test_common_centroid_leaves_a_shorted_unit_out(tmp_path):
    sketch = array_sketch(BESIDE_SHORTED)
    strap_plates(sketch, 2, 2)
    status, lines = array_check("common-centroid", sketch, tmp_path / "shorted.gds")
    assert_pass(status, lines)
    assert "common-centroid: array at (12.500, 8.000) um: 6 x 5 grid at 5.000 x 4.000 um pitch, 18 dummies, " \
           "1 shorted to their top-plate net, groups 7 fg/a, 4 fg/b" in lines


def test_common_centroid_plates_apart_on_one_label_are_a_single(tmp_path):
    # Without the strap the unit's plates are two nets that share a label, so it is judged as single fg/fg
    status, lines = array_check("common-centroid", array_sketch(BESIDE_SHORTED), tmp_path / "apart.gds")
    findings = assert_fail(status, lines, "array at (12.500, 8.000) um: single fg/fg at (10.000, 8.000) um has no "
                                          "partner, its mirror at (15.000, 8.000) um holds a unit of group fg/a "
                                          "(7 units)")
    assert len(findings) == 1
    assert any(line.endswith("18 dummies, groups 7 fg/a, 4 fg/b, 1 fg/fg") for line in lines)


def test_common_centroid_single_mirrored_by_a_shorted_unit_fails(tmp_path):
    rows = [CENTRED[0], CENTRED[1], CENTRED[2].replace(" e ", " fg:fg ")]
    sketch = array_sketch(rows)
    strap_plates(sketch, 3, 1)
    status, lines = array_check("common-centroid", sketch, tmp_path / "mirror.gds")
    findings = assert_fail(status, lines, "array at (15.000, 8.000) um: single fg/d at (15.000, 12.000) um has no "
                                          "partner, its mirror at (15.000, 4.000) um holds a unit shorted to its "
                                          "top-plate net")
    assert len(findings) == 1


def test_common_centroid_unlabelled_nets_grouped_by_identity(tmp_path):
    # Two singles with unlabelled bottom plates are two nets, and a met3 strap makes them one group
    rows = ["- - -", "fg: - fg:", "- - -"]
    sketch = array_sketch(rows)
    status, lines = array_check("common-centroid", sketch, tmp_path / "apart.gds")
    assert_pass(status, lines)
    assert sum(line.count("fg/unlabelled net") for line in lines) == 2
    sketch.box(MET3, 5.0, 7.8, 15.0, 8.2)
    status, lines = array_check("common-centroid", sketch, tmp_path / "strapped.gds")
    assert_pass(status, lines)
    assert any(re.search(r"groups 2 fg/unlabelled net \d+$", line) for line in lines)


def test_common_centroid_off_grid_unit_fails(tmp_path):
    sketch = Sketch("array")
    grid = array_cells(CROSSED)
    del grid[(2, 2)]
    draw_array(sketch, grid)
    mim_unit(sketch, 2 * UNIT_PITCH_X + 0.5, 2 * UNIT_PITCH_Y, "fg:a")
    for kind in ("common-centroid", "dummies"):
        status, lines = array_check(kind, sketch, tmp_path / "off_grid.gds")
        assert_fail(status, lines, "array at (12.500, 8.000) um: unit centres x = 0.000, 5.000, 10.000, 10.500, "
                                   "15.000, 20.000, 25.000 um are not on a regular grid")


@pytest.mark.parametrize("kind", ["common-centroid", "dummies"])
@pytest.mark.parametrize("bad_on_left", [True, False], ids=["bad_left", "bad_right"])
def test_arrays_judged_apart(tmp_path, kind, bad_on_left):
    # Two arrays 10 um apart, one with its groups side by side or a dummy missing
    sketch = Sketch("arrays")
    good = array_cells(CROSSED)
    bad = array_cells(SIDE_BY_SIDE)
    if kind == "dummies":
        bad = dict(good)
        del bad[(2, 0)]
    width = 5 * UNIT_PITCH_X + 10
    left, right = (bad, good) if bad_on_left else (good, bad)
    draw_array(sketch, left)
    draw_array(sketch, right, x0=width)
    status, lines = array_check(kind, sketch, tmp_path / "two.gds")
    bad_x = 12.5 if bad_on_left else 12.5 + width
    good_x = 12.5 + width if bad_on_left else 12.5
    notes = [line for line in lines if re.match(rf"{kind}: array at \(", line)]
    assert len(notes) == 2, "expected two arrays"
    if kind == "dummies":
        findings = assert_fail(status, lines, "missing dummy at (%.3f, 0.000) um" % (bad_x - 2.5))
        assert len(findings) == 1
    else:
        findings = assert_fail(status, lines)
        assert len(findings) == 2
        assert all(line.startswith("finding: array at (%.3f, 8.000) um: group" % bad_x) for line in findings)
    assert not any("(%.3f, 8.000)" % good_x in line for line in findings)


def test_dummies_missing_fails(tmp_path):
    sketch = array_sketch(CENTRED, change={(3, 0): None, (6, 4): None})
    status, lines = array_check("dummies", sketch, tmp_path / "missing.gds")
    findings = assert_fail(status, lines, "missing dummy at (15.000, 0.000) um", "missing dummy at (30.000, 16.000) um")
    assert len(findings) == 2


DUMMY_TIES = {"other_net": ("vdd:vdd", "vdd and vdd"),
              "top_only": ("vss:vref", "vss and vref"),
              "bottom_only": ("vref:vss", "vref and vss"),
              "active": ("fg:a", "fg and a")}


@pytest.mark.parametrize("case", list(DUMMY_TIES))
def test_dummies_tied_elsewhere_fail(tmp_path, case):
    nets, plates = DUMMY_TIES[case]
    sketch = array_sketch(CENTRED, change={(0, 2): nets})
    status, lines = array_check("dummies", sketch, tmp_path / "tied.gds")
    findings = assert_fail(status, lines, f"edge unit at (0.000, 8.000) has plates on {plates}, not vss")
    assert len(findings) == 1


def test_dummies_shorted_ground_fails(tmp_path):
    # A dummy whose plates also carry the vdd label is shorted, not tied to vss
    sketch = array_sketch(CENTRED)
    sketch.label(MET4, "vdd", 0.0, 8.0)
    status, lines = array_check("dummies", sketch, tmp_path / "short.gds")
    assert_fail(status, lines, "edge unit at (0.000, 8.000) has plates on vdd,vss and vss, not vss")


def test_dummies_without_ring_fail(tmp_path):
    sketch = array_sketch(CROSSED, ring=False)
    sketch.box(MET3, -5.0, -5.0, -4.0, -4.0)
    sketch.label(MET3, "vss", -4.5, -4.5)
    status, lines = array_check("dummies", sketch, tmp_path / "bare.gds")
    findings = assert_fail(status, lines, "edge unit at (5.000, 4.000) has plates on fg and a, not vss")
    assert len(findings) == 10


def test_dummies_spare_cells_inside_pass(tmp_path):
    # Spare cells inside the ring may be empty or hold a dummy, and neither joins a group
    rows = ["a - a", "b vss:vss b", "a - a"]
    for kind in ("dummies", "common-centroid"):
        status, lines = array_check(kind, array_sketch(rows), tmp_path / "spare.gds")
        assert_pass(status, lines)
        assert any("17 dummies, groups 4 fg/a, 2 fg/b" in line for line in lines)


def test_dummies_unchanged_by_a_shorted_middle_unit(tmp_path):
    # Short the centre single s to fg and compare with the plain sketch
    _, plain = array_check("dummies", array_sketch(CENTRED), tmp_path / "plain.gds")
    rows = [CENTRED[0], CENTRED[1].replace(" s ", " fg:fg "), CENTRED[2]]
    sketch = array_sketch(rows)
    strap_plates(sketch, 3, 2)
    status, lines = array_check("dummies", sketch, tmp_path / "shorted.gds")
    assert_pass(status, lines)
    note = "dummies: array at (15.000, 8.000) um: 7 x 5 grid at 5.000 x 4.000 um pitch, 20 dummies"
    assert f"{note}, groups 6 fg/a, 6 fg/b, 1 fg/d, 1 fg/e, 1 fg/s" in plain
    assert f"{note}, 1 shorted to their top-plate net, groups 6 fg/a, 6 fg/b, 1 fg/d, 1 fg/e" in lines
    others = [line for line in lines if not line.startswith(note)]
    assert others == [line for line in plain if not line.startswith(note)], "the dummies check reads otherwise"


def test_dummies_shorted_unit_on_the_edge_fails(tmp_path):
    # A unit shorted to fg is no dummy, even on the ring
    sketch = array_sketch(CENTRED, change={(0, 2): "fg:fg"})
    strap_plates(sketch, 0, 2)
    status, lines = array_check("dummies", sketch, tmp_path / "edge.gds")
    findings = assert_fail(status, lines, "edge unit at (0.000, 8.000) has plates on fg and fg, not vss")
    assert len(findings) == 1
    assert any("19 dummies, 1 shorted to their top-plate net" in line for line in lines)


def test_array_checks_leave_other_plates_out(tmp_path):
    # A larger plate beside the array is no unit and is named in a note
    sketch = array_sketch(CENTRED)
    mim_unit(sketch, 45.0, 8.0, "fg:trim", side=6.0)
    status, lines = array_check("common-centroid", sketch, tmp_path / "trim.gds")
    assert_pass(status, lines)
    assert "common-centroid: 1 capm plates of other sizes left out, 6.000 x 6.000 um at (45.000, 8.000)" in lines


@pytest.mark.parametrize("larger_units", [False, True], ids=["small_units", "large_units"])
def test_array_checks_take_most_common_size(tmp_path, larger_units):
    # Three plates of one size and two of another, apart, and the three are the units
    sketch = Sketch("sizes")
    many, few = (3.0, 2.0) if larger_units else (2.0, 3.0)
    for index in range(3):
        mim_unit(sketch, index * UNIT_PITCH_X, 0.0, DUMMY, side=many)
    for index in range(2):
        mim_unit(sketch, index * UNIT_PITCH_X, 20.0, DUMMY, side=few)
    status, lines = array_check("dummies", sketch, tmp_path / "sizes.gds")
    assert "dummies: 3 MIM units of %.3f x %.3f um" % (many, many) in lines
    assert "dummies: 2 capm plates of other sizes left out, %.3f x %.3f um at (0.000, 20.000), " \
           "%.3f x %.3f um at (5.000, 20.000)" % (few, few, few, few) in lines


@pytest.mark.parametrize("kind", ["common-centroid", "dummies"])
def test_array_checks_without_units_fail(tmp_path, kind):
    status, lines = check(kind, switch_sketch().write(tmp_path / "switch.gds"))
    assert_fail(status, lines, "has no MIM top plate")


@pytest.mark.parametrize("kind", ["common-centroid", "dummies"])
def test_array_checks_unlabelled_ground_fail(tmp_path, kind):
    status, lines = array_check(kind, array_sketch(CENTRED), tmp_path / "centred.gds", "--ground", "gnd")
    assert_fail(status, lines, "net gnd has no label")


def test_array_checks_exit_status(tmp_path):
    # Run both checks as the Makefile does, on a complete ring and on one with a dummy missing
    cases = [("common-centroid", array_sketch(CENTRED), 0),
             ("dummies", array_sketch(CENTRED, change={(3, 0): None}), 1)]
    for kind, sketch, expected in cases:
        path = sketch.write(tmp_path / f"{kind}.gds")
        result = subprocess.run([sys.executable, "-m", "karsum.layout_check", kind, str(path)],
                                cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, result.stderr)
        assert result.returncode == expected, result.stdout + result.stderr
        verdict = "PASS" if expected == 0 else "FAIL (1 findings)"
        assert result.stdout.splitlines()[-1] == f"layout_check: {kind} array {verdict}"


def test_array_checks_two_top_cells_fail(tmp_path):
    sketch = array_sketch(CENTRED)
    sketch.layout.create_cell("other").shapes(sketch.index(MET1)).insert(db.Box(0, 0, 100, 100))
    status, lines = array_check("dummies", sketch, tmp_path / "two.gds")
    assert_fail(status, lines, "has 2 top cells")


# Missing and garbled inputs

def garbled(tmp_path):
    source = Sketch("shield")
    source.box(MET2, 0, 0, 10, 1)
    data = source.write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(data[: len(data) // 2] + b"this is not a stream record")
    return path


EVERY_CHECK = [["guard-ring"], ["shield", "--floating", "fg_a"], ["common-centroid"], ["dummies"]]
EVERY_CHECK_ID = ["guard_ring", "shield", "common_centroid", "dummies"]


@pytest.mark.parametrize("command", EVERY_CHECK, ids=EVERY_CHECK_ID)
def test_missing_gds_fails(tmp_path, command):
    status, lines = check(command[0], tmp_path / "nothing.gds", *command[1:])
    assert_fail(status, lines, "does not exist")


@pytest.mark.parametrize("command", EVERY_CHECK, ids=EVERY_CHECK_ID)
def test_garbled_gds_fails(tmp_path, command):
    status, lines = check(command[0], garbled(tmp_path), *command[1:])
    assert_fail(status, lines, "cannot be read")


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    status, lines = check("shield", path, "--floating", "fg_a")
    assert_fail(status, lines, "has no top cell")


def test_two_top_cells_fail_without_cell(tmp_path):
    sketch = switch_sketch()
    other = sketch.layout.create_cell("other")
    other.shapes(sketch.index(MET1)).insert(db.Box(0, 0, 100, 100))
    path = sketch.write(tmp_path / "two.gds")
    status, lines = check("shield", path, "--floating", "fg_s")
    assert_fail(status, lines, "has 2 top cells")
    status, lines = check("shield", path, "--cell", "switch", "--floating", "fg_s")
    assert_pass(status, lines)


def test_command_line_exit_status(tmp_path):
    # Run as the Makefile does, once failing and once passing
    for path, expected in ((tmp_path / "nothing.gds", 1), (switch_sketch().write(tmp_path / "switch.gds"), 0)):
        command = [sys.executable, "-m", "karsum.layout_check", "shield", str(path), "--floating", "fg_s"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, result.stderr)
        assert result.returncode == expected, result.stdout + result.stderr
        assert "Traceback" not in result.stderr
        verdict = "PASS" if expected == 0 else "FAIL (1 findings)"
        assert result.stdout.splitlines()[-1] == f"layout_check: shield {path.stem} {verdict}"

    result = subprocess.run([sys.executable, "-m", "karsum.layout_check", "shield", str(tmp_path / "x.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, "a usage error must fail with status 1"
    assert result.stdout.splitlines()[-1].startswith("layout_check: shield") and "FAIL" in result.stdout


# Built layouts

FLOATING = {"summing_amp": ["fg_plus", "fg_minus"], "carry_detector": ["fg_a", "fg_b"],
            "summing_array": ["fg_plus", "fg_minus"]}


def test_summing_amp_guard_ring_passes():
    status, lines = check("guard-ring", built("summing_amp"))
    assert_pass(status, lines)


@pytest.mark.parametrize("cell", ["summing_amp", "carry_detector", "summing_array"])
def test_built_shield_passes(cell):
    status, lines = check("shield", built(cell), "--floating", *FLOATING[cell])
    assert_pass(status, lines)


def uncovered_area(lines, net, layer):
    return sum(piece[3] for piece in uncovered(lines, net, layer))


def open_hole(source, target, net_name, layer, region):
    # Remove the ground shapes under region on every layer below layer except diffusion
    extraction = extraction_of(source)
    ground = extraction.nets_named("vss")
    layout, cell = flat_copy(source)
    order = list(layout_check.LEVELS)
    drawn = {"tap": TAP, "poly_con": POLY}
    for level in order[:order.index(layer)]:
        for name in layout_check.LEVELS[level]:
            if name in ("n_diffusion", "p_diffusion"):
                continue
            under = db.Region()
            for net in ground:
                under += extraction.shapes(net, name) & region
            remove(layout, cell, drawn[name] if name in drawn else layout_check.DRAWN[name], under)
    layout.write(str(target))


def hole_test(tmp_path, cell, choose):
    # Open a hole chosen on a covered stretch of a floating route and expect exactly its area reported
    source = built(cell)
    floating = FLOATING[cell]
    status, before = check("shield", source, "--floating", *floating)
    extraction = extraction_of(source)
    nets = {name: extraction.nets_named(name) for name in floating}
    every = [net for group in nets.values() for net in group]
    exempt = layout_check.exempt_regions(extraction, every)
    ground = extraction.nets_named("vss")
    diffusion = db.Region()
    for net in ground:
        diffusion += extraction.shapes(net, "n_diffusion") + extraction.shapes(net, "p_diffusion")
    known = db.Region()
    for _, layer_name, box, _ in uncovered(before):
        known.insert(db.DBox(*box).to_itype(extraction.dbu))
    for name, layer, region in choose(extraction, nets, exempt):
        hole = region - exempt - known - diffusion
        if hole.area() < 0.01 / extraction.dbu ** 2:
            continue
        target = tmp_path / "hole.gds"
        open_hole(source, target, name, layer, hole)
        status, lines = check("shield", target, "--floating", *floating)
        assert_fail(status, lines)
        added = uncovered_area(lines, name, layer) - uncovered_area(before, name, layer)
        expected = hole.area() * extraction.dbu ** 2
        print(f"hole of {expected:.4f} um2 under {name} {layer} at {hole.bbox()}")
        assert added == pytest.approx(expected, abs=2e-4), \
            f"the check added {added:.4f} um2 of {name} {layer}, expected the hole's {expected:.4f} um2"
        return
    pytest.fail(f"no covered stretch of a floating route was found in {cell} to open a hole under")


@pytest.mark.parametrize("cell", ["summing_amp", "carry_detector", "summing_array"])
def test_built_shield_hole_under_route_fails(tmp_path, cell):
    # A 0.5 um stretch of a met2 track, a met1 riser or a met4 exit at least 1 um from any exempt region
    def choose(extraction, nets, exempt):
        far = exempt.sized(extraction.to_dbu(1.0))
        for name, group in nets.items():
            for layer in ("met2", "met1", "met4"):
                routes = db.Region()
                for net in group:
                    routes += extraction.shapes(net, layer)
                for polygon in (routes - far).merged().each():
                    for piece in polygon.decompose_convex():
                        box = piece.bbox()
                        if max(box.width(), box.height()) < 600:
                            continue
                        centre = box.center()
                        if box.width() >= box.height():
                            stretch = db.Box(centre.x - 250, box.bottom, centre.x + 250, box.top)
                        else:
                            stretch = db.Box(box.left, centre.y - 250, box.right, centre.y + 250)
                        yield name, layer, db.Region(stretch) & routes
    hole_test(tmp_path, cell, choose)


@pytest.mark.parametrize("cell", ["summing_amp", "carry_detector"])
def test_built_shield_hole_beside_switch_fails(tmp_path, cell):
    # A hole under a route from the 0.2 um margin's edge to 0.45 um from a reset switch's diffusion
    # The hole starts at the margin, so that no scrap of shield is left between the two cut off from ground.
    def choose(extraction, nets, exempt):
        every = [net for group in nets.values() for net in group]
        switches = [f for f in extraction.transistors
                    if any(layout_check.is_in(every, net) for net in (f.source, f.drain))]
        assert switches, "no switch has a terminal on a floating net"
        for finger in sorted(switches, key=lambda f: (f.centre.x, f.centre.y)):
            band = finger.diffusion.sized(extraction.to_dbu(0.45)) - finger.diffusion.sized(extraction.to_dbu(0.2))
            for name, group in nets.items():
                for layer in ("li", "met1", "met2"):
                    routes = db.Region()
                    for net in group:
                        routes += extraction.shapes(net, layer)
                    yield name, layer, band & routes
    hole_test(tmp_path, cell, choose)


# Capacitor arrays of built layouts

ARRAY_GROUPS = {
    "carry_detector": {"fg_a/x": 10, "fg_a/y": 10, "fg_b/x": 10, "fg_b/y": 10},
    "summing_array": {"fg_plus/x": 15, "fg_plus/y": 15, "fg_plus/carry_in_a": 1, "fg_plus/carry_in_b": 1,
                      "fg_plus/carry_out_a_n": 4, "fg_plus/carry_out_b_n": 4, "fg_minus/sum": 6, "fg_minus/vref": 7},
}
ARRAY_NOTE = re.compile(r"^\S+: array at \(([-\d.]+), ([-\d.]+)\) um: (.+), (\d+) dummies"
                        r"(?:, (\d+) shorted to their top-plate net)?, groups (.+)$")


def array_groups(lines):
    # Read each array's note into its grid, dummies, shorted units and groups
    arrays = []
    for line in lines:
        match = ARRAY_NOTE.match(line)
        if match:
            groups = {}
            for entry in match.group(6).split(", "):
                count, name = entry.split(" ", 1)
                groups[name] = int(count)
            arrays.append((match.group(3), int(match.group(4)), int(match.group(5) or 0), groups))
    return arrays


def built_arrays(path):
    extraction = extraction_of(path)
    plates, arrays = layout_check.capacitor_arrays(extraction, "vss", [])
    return extraction, plates, arrays


def unit_offset(units, centre, dbu):
    # Centroid of units less the array's centre, in um
    count = len(units)
    return tuple(sum(unit.position[axis] for unit in units) / count * dbu - centre[axis] for axis in (0, 1))


def remove_plate(layout, cell, unit):
    # Take away a unit's capm and its plate vias, which would otherwise join met3 to met4
    plate = db.Region(unit.polygon)
    remove(layout, cell, CAPM, plate)
    remove(layout, cell, VIA3, plate)


def check_without_plate(kind, source, unit, target):
    # Run a check on a copy of source with one unit's plate taken away
    layout, cell = flat_copy(source)
    remove_plate(layout, cell, unit)
    layout.write(str(target))
    return check(kind, target)

def plate_centre(array, dbu):
    # Centre of the array's capm bounding box, found without the check's grid
    box = db.Region([unit.polygon for unit in array.units]).bbox()
    return (box.center().x * dbu, box.center().y * dbu)


@pytest.mark.parametrize("cell", ["carry_detector", "summing_array"])
@pytest.mark.parametrize("kind", ["common-centroid", "dummies"])
def test_built_array_checks_pass(cell, kind):
    status, lines = check(kind, built(cell))
    assert_pass(status, lines)
    arrays = array_groups(lines)
    found = {}
    for _, _, _, groups in arrays:
        for name, count in groups.items():
            found[name] = found.get(name, 0) + count
    for name, count in ARRAY_GROUPS[cell].items():
        assert found.get(name) == count, f"expected {count} units in group {name}, found {found.get(name)}"
    if cell == "carry_detector":
        # Three by seven active units in a ring of 24 dummies, with CT alone on its threshold net
        assert [(grid.split(" grid")[0], dummies, shorted) for grid, dummies, shorted, _ in arrays] == [
            ("9 x 5", 24, 0)] * 2
        for net, (_, _, _, groups) in zip(("fg_a", "fg_b"), arrays):
            singles = [name for name, count in groups.items() if count == 1]
            assert len(singles) == 1 and singles[0].startswith(net + "/unlabelled net")
    else:
        # Ten by nine cells with the ring, and the free middle cell shorted to fg_minus
        assert len(arrays) == 1, "expected one array of units"
        assert [(grid.split(" grid")[0], dummies, shorted) for grid, dummies, shorted, _ in arrays] == [
            ("10 x 9", 36, 1)]
        assert not any("0 capm plates of other sizes" in line for line in lines), "expected the trim plate left out"


def test_carry_detector_group_unit_removed_fails(tmp_path):
    # Take away the CX unit farthest from the centre, so the other nine sit off the centre
    source = built("carry_detector")
    extraction, plates, arrays = built_arrays(source)
    array = arrays[0]
    dbu = extraction.dbu
    centre = plate_centre(array, dbu)
    group = [unit for unit in array.units if plates.bottom(unit) == ("x",)]
    assert len(group) == 10

    def pitches(unit):
        return max(abs(unit.position[0] * dbu - centre[0]) / (array.pitch_x * dbu),
                   abs(unit.position[1] * dbu - centre[1]) / (array.pitch_y * dbu))
    far = max(group, key=lambda unit: (pitches(unit), unit.position))
    left = [unit for unit in group if unit is not far]
    offset = unit_offset(left, centre, dbu)
    assert abs(offset[0]) > array.pitch_x * dbu / 4 or abs(offset[1]) > array.pitch_y * dbu / 4, \
        "removing the farthest unit would not move the centroid past a quarter pitch"

    status, lines = check_without_plate("common-centroid", source, far, tmp_path / "carry_detector.gds")
    findings = assert_fail(status, lines, "group fg_a/x of 9 units has its centroid (%.3f, %.3f) um off the centre"
                           % offset)
    assert len(findings) == 1


def test_carry_detector_missing_dummy_fails(tmp_path):
    source = built("carry_detector")
    extraction, plates, arrays = built_arrays(source)
    array = arrays[0]
    position = (array.columns[len(array.columns) // 2], array.rows[0])
    assert plates.is_dummy(array.at[position])
    status, lines = check_without_plate("dummies", source, array.at[position], tmp_path / "carry_detector.gds")
    expected = "missing dummy at (%.3f, %.3f) um" % (position[0] * extraction.dbu, position[1] * extraction.dbu)
    findings = assert_fail(status, lines, expected)
    assert len(findings) == 1


def free_edge_dummy(source, target, net):
    # Cut an edge dummy's met4 free of the ring, and label what is left of it with net
    # The dummy is taken at an end of the ring's met4 chain, away from the ring's tie down to vss,
    # so that every other dummy stays tied.
    extraction, plates, arrays = built_arrays(source)
    layout, cell = flat_copy(source)

    def flat(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    met3, met4, via2 = flat(MET3), flat(MET4), flat(VIA2)
    ground = db.Region()
    for ground_net in extraction.nets_named("vss"):
        ground += extraction.shapes(ground_net, "met4")
    pieces = ground.merged().count()
    for array in arrays:
        for position in array.positions():
            unit = array.at.get(position)
            if unit is None or not array.edge(position):
                continue
            footprint = db.Region(met3.interacting(db.Region(unit.polygon)).bbox())
            if not (via2 & footprint).is_empty() or (ground - footprint).merged().count() != pieces:
                continue
            # Take the dummy's own met4 before the cut, since a region read from the cell follows later edits
            own = (met4 & footprint).merged().sized(-60)
            remove(layout, cell, MET4, footprint)
            add(layout, cell, MET4, own)
            point = db.Point(*unit.position)
            cell.shapes(layout.layer(*LABEL[MET4])).insert(db.Text(net, db.Trans(point.x, point.y)))
            layout.write(str(target))
            return position, extraction.dbu
    pytest.fail("no edge dummy ends the ring's met4 chain away from its tie")


def test_carry_detector_dummy_on_other_net_fails(tmp_path):
    target = tmp_path / "carry_detector.gds"
    position, dbu = free_edge_dummy(built("carry_detector"), target, "vdd")
    status, lines = check("dummies", target)
    findings = assert_fail(status, lines, "edge unit at (%.3f, %.3f) has plates on vdd and vdd, not vss"
                           % (position[0] * dbu, position[1] * dbu))
    assert len(findings) == 1


def test_summing_array_single_without_partner_fails(tmp_path):
    # Take away the carry_in_a unit, so carry_in_b has no mirrored partner
    source = built("summing_array")
    extraction, plates, arrays = built_arrays(source)
    dbu = extraction.dbu
    singles = {plates.bottom(unit): (array, unit) for array in arrays for unit in array.units
               if plates.bottom(unit) in (("carry_in_a",), ("carry_in_b",))}
    assert sorted(singles) == [("carry_in_a",), ("carry_in_b",)], "expected one carry_in_a and one carry_in_b unit"
    _, gone = singles[("carry_in_a",)]
    array, kept = singles[("carry_in_b",)]
    mirror = array.mirror(kept.position)
    assert mirror == gone.position, "carry_in_a and carry_in_b are not mirrored through the array centre"

    status, lines = check_without_plate("common-centroid", source, gone, tmp_path / "summing_array.gds")
    findings = assert_fail(status, lines, "single fg_plus/carry_in_b at (%.3f, %.3f) um has no partner, its mirror "
                           "at (%.3f, %.3f) um is empty" % (kept.position[0] * dbu, kept.position[1] * dbu,
                                                            mirror[0] * dbu, mirror[1] * dbu))
    assert len(findings) == 1
