"""Guard-ring and shield layout checks."""

import re
import subprocess
import sys
from contextlib import redirect_stdout
from io import StringIO
from pathlib import Path

import klayout.db as db
import pytest

from karsum import layout_check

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
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET4: (71, 5)}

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
    arguments = [str(argument) for argument in arguments]
    print("layout_check", " ".join(arguments))
    buffer = StringIO()
    with redirect_stdout(buffer):
        status = layout_check.main(arguments)
    output = buffer.getvalue()
    print(output, end="")
    lines = output.splitlines()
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


# Missing and garbled inputs

def garbled(tmp_path):
    source = Sketch("shield")
    source.box(MET2, 0, 0, 10, 1)
    data = source.write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(data[: len(data) // 2] + b"this is not a stream record")
    return path


@pytest.mark.parametrize("command", [["guard-ring"], ["shield", "--floating", "fg_a"]], ids=["guard_ring", "shield"])
def test_missing_gds_fails(tmp_path, command):
    status, lines = check(command[0], tmp_path / "nothing.gds", *command[1:])
    assert_fail(status, lines, "does not exist")


@pytest.mark.parametrize("command", [["guard-ring"], ["shield", "--floating", "fg_a"]], ids=["guard_ring", "shield"])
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

FLOATING = {"summing_amp": ["fg_plus", "fg_minus"], "carry_detector": ["fg_a", "fg_b"]}


def test_summing_amp_guard_ring_passes():
    status, lines = check("guard-ring", built("summing_amp"))
    assert_pass(status, lines)


@pytest.mark.parametrize("cell", ["summing_amp", "carry_detector"])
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


@pytest.mark.parametrize("cell", ["summing_amp", "carry_detector"])
def test_built_shield_hole_under_route_fails(tmp_path, cell):
    # A 0.5 um stretch of a met2 track or met1 riser at least 1 um from any exempt region
    def choose(extraction, nets, exempt):
        far = exempt.sized(extraction.to_dbu(1.0))
        for name, group in nets.items():
            for layer in ("met2", "met1"):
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
