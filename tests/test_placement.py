"""Layout generator tests."""

import copy
import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
sys.path.insert(0, str(LAYOUT))

import placement  # noqa: E402
from simulation import generate  # noqa: E402
import summing_amp  # noqa: E402

BUILD = ROOT / "build"

# Conductors from li up, each touching the one below through the cut between them
STACK = [placement.LI, placement.MCON, placement.MET1, placement.VIA1, placement.MET2, placement.VIA2,
         placement.MET3, placement.VIA3, placement.MET4]
LABELS = {placement.MET2_LABEL: placement.MET2, placement.MET3_LABEL: placement.MET3}

POLY = (66, 20)

# Kit rules used below, in nm
MET1_SPACE = 140
MET2_SPACE = 140
VIA1_SIZE = 150
VIA1_SPACE = 170
IMPLANT_ENCLOSURE = 125

# Same-net risers closer than one via1 and its spacing share a via
SHARED_VIA_REACH = VIA1_SIZE + VIA1_SPACE


def built(path):
    assert path.exists(), f"{path} is missing; make all builds it before the tests"
    return path


def sized(cell):
    with open(built(BUILD / "sized" / f"{cell}.json")) as handle:
        return json.load(handle)


def devices(cell):
    return built(BUILD / "layout" / cell / "devices")


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, text.x, text.y))
        shapes.next()
    return sorted(found)


def point(x, y):
    return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))


# Input pair

@pytest.fixture(scope="module")
def amplifier():
    builder = summing_amp.Builder(sized("summing_amp"), str(devices("summing_amp")))
    builder.arrange()
    builder.place()
    return builder


def centre_x(device):
    return device.x + device.geometry.boundary.center().x


def stub_x(device, net):
    # Centre of the stub that carries a net
    index = 0 if device.left_net == net else 1
    return device.x + device.geometry.stubs[index].center().x


def test_pair_halves_have_four_fingers_and_one_centroid(amplifier):
    middle = amplifier.pair_block[1:-1]
    first = [d for d in middle if d.transistor["name"] == "M1"]
    second = [d for d in middle if d.transistor["name"] == "M2"]
    pattern = "".join("A" if d in first else "B" if d in second else "?" for d in middle)
    print(f"pair pattern {pattern}")
    assert pattern == "ABBAABBA", f"the pair block between its dummies reads {pattern}, not ABBAABBA"
    assert {d.transistor["g"] for d in first} == {"fg_minus"}, "A fingers (M1) must have their gates on fg_minus"
    assert {d.transistor["g"] for d in second} == {"fg_plus"}, "B fingers (M2) must have their gates on fg_plus"
    assert len(first) == len(second) == 4, f"{len(first)} A and {len(second)} B fingers, expected 4 each"

    # Compare the sums, which are exact to the nm
    sum_first = sum(centre_x(d) for d in first)
    sum_second = sum(centre_x(d) for d in second)
    print(f"centroid A {sum_first / 4000:.4f} um, B {sum_second / 4000:.4f} um")
    assert sum_first == sum_second, (f"A centroid {sum_first / 4000:.4f} um and B centroid "
                                     f"{sum_second / 4000:.4f} um differ")


def test_pair_dummies_on_vss_at_both_ends(amplifier):
    block = amplifier.pair_block
    row = sorted(amplifier.row_n, key=lambda d: d.x)
    start = row.index(block[0])
    assert row[start:start + len(block)] == block, "the pair block is not one run of the n row, left to right"
    for dummy in (block[0], block[-1]):
        terminals = {key: dummy.transistor[key] for key in ("g", "d", "s")}
        print(f"dummy at x = {centre_x(dummy) / 1000:.3f} um: {terminals}, stubs {dummy.left_net} {dummy.right_net}")
        assert dummy.transistor["name"] == "dummy", "the pair block must end in a dummy finger on each side"
        assert set(terminals.values()) == {"vss"}, f"a dummy's gate, drain and source must be on vss, not {terminals}"
        assert {dummy.left_net, dummy.right_net} == {"vss"}, "a dummy's stubs must be on vss"
    others = [d for d in block[1:-1] if d.transistor["name"] == "dummy"]
    assert not others, "a dummy sits inside the pair block"


def test_pair_orientation_mirrors_about_centre(amplifier):
    block = amplifier.pair_block
    twice_centre = centre_x(block[0]) + centre_x(block[-1])
    print(f"pair block centre {twice_centre / 2000:.4f} um")
    for index, device in enumerate(block):
        partner = block[len(block) - 1 - index]
        name = device.transistor["name"]
        assert centre_x(device) + centre_x(partner) == twice_centre, (
            f"finger {index} ({name}) and finger {len(block) - 1 - index} do not mirror about the block centre")
        assert name == partner.transistor["name"], f"finger {index} is {name}, its mirror is {partner.transistor['name']}"
        if name == "dummy":
            continue

        # Mirror each terminal's stub onto the partner's stub of the same terminal
        for terminal in ("s", "d"):
            net = device.transistor[terminal]
            assert net in (device.left_net, device.right_net), f"finger {index} ({name}) has no stub on {net}"
            assert stub_x(device, net) + stub_x(partner, net) == twice_centre, (
                f"the {net} stub of finger {index} ({name}) does not mirror that of finger "
                f"{len(block) - 1 - index} about the block centre")
    sides = [("left" if d.left_net == d.transistor["s"] else "right", d.transistor["name"]) for d in block[1:-1]]
    print(f"source sides {sides}")


# Channel bands

def channel(pins, devices_above=True, plated=()):
    # Pack a channel from (net, x, from the devices' side) pins
    built_channel = placement.Channel("test", devices_above, banded=True)
    for net in plated:
        built_channel.plated[net] = "vss"
    for net, x, near in pins:
        built_channel.pins.append(placement.Pin(net, x, near == devices_above, lambda: 0))
    built_channel.assign()
    built_channel.y0 = 0
    built_channel.y1 = built_channel.height()
    print(f"rows {built_channel.rows}, {built_channel.row_count} in all")
    return built_channel


def distance_from_devices(built_channel, net):
    y = built_channel.track_y(net)
    return built_channel.y1 - y if built_channel.devices_above else y - built_channel.y0


# Far-only pins on the left and near-only on the right, so that neither x nor name decides the bands
BANDS = [("far", 0, False), ("plated", 2000, True), ("plated", 4000, False), ("mixed", 6000, False),
         ("mixed", 8000, True), ("near", 10000, True), ("near", 12000, True)]


@pytest.mark.parametrize("devices_above", [True, False], ids=["devices_above", "devices_below"])
def test_channel_bands_near_mixed_plated_far(devices_above):
    packed = channel(BANDS, devices_above, plated=["plated"])
    assert packed.rows == {"near": 0, "mixed": 1, "plated": 3, "far": 5}, f"band rows are {packed.rows}"
    assert packed.row_count == 6, f"{packed.row_count} rows, expected 6 with the plate's two empty rows"
    distances = [distance_from_devices(packed, net) for net in ("near", "mixed", "plated", "far")]
    print(f"track distances from the devices {distances} nm")
    assert distances == sorted(distances), f"tracks are not near, mixed, plated, far from the devices: {distances}"


@pytest.mark.parametrize("pins, plated_row, rows", [
    (BANDS, 3, 6),
    ([pin for pin in BANDS if pin[0] != "far"], 3, 5),
    ([pin for pin in BANDS if pin[0] == "plated"], 1, 3),
], ids=["between_bands", "last_band", "alone"])
def test_channel_plated_net_has_one_empty_row_each_side(pins, plated_row, rows):
    packed = channel(pins, plated=["plated"])
    used = set(packed.rows.values())
    assert packed.rows["plated"] == plated_row, f"the plated net is on row {packed.rows['plated']}"
    assert packed.row_count == rows, f"{packed.row_count} rows, expected {rows}"
    for row in (plated_row - 1, plated_row + 1):
        assert row not in used, f"row {row} beside the plated net holds a track"
        assert 0 <= row < packed.row_count, f"row {row} beside the plated net is outside the channel"


@pytest.mark.parametrize("left, right", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_channel_least_left_edge_takes_the_first_row(left, right, order):
    pins = [(left, 0, True), (left, 3000, True), (right, 1000, True), (right, 4000, True)]
    packed = channel(pins if order == "forward" else pins[::-1])
    assert packed.rows == {left: 0, right: 1}, (
        f"{left} starts left of {right} and must take row 0 whatever the names and pin order, got {packed.rows}")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_channel_net_takes_the_least_free_row(order):
    # wide holds row 0, short row 1, late fits only row 1 and last fits both
    pins = [("wide", 0, True), ("wide", 6000, True), ("short", 500, True), ("short", 1000, True),
            ("late", 2000, True), ("last", 7000, True)]
    packed = channel(pins if order == "forward" else pins[::-1])
    assert packed.rows == {"wide": 0, "short": 1, "late": 1, "last": 0}, (
        f"each net must take the least row it fits, got {packed.rows}")
    assert packed.row_count == 2


@pytest.mark.parametrize("pitch, rows", [(700, 1), (695, 2)], ids=["gap_300nm", "gap_295nm"])
def test_channel_track_gap_limit(pitch, rows):
    packed = channel([("first", 0, True), ("second", pitch, True)])
    gap = pitch - 2 * placement.TRACK_END
    assert packed.row_count == rows, f"tracks {gap} nm apart end to end need {rows} rows, got {packed.row_count}"


@pytest.mark.parametrize("pitch, fails", [(400, False), (395, True)], ids=["400nm", "395nm"])
def test_channel_risers_of_two_nets_keep_apart(pitch, fails):
    pins = [("first", 0, True), ("second", pitch, True)]
    if fails:
        with pytest.raises(placement.LayoutError, match="overlap") as caught:
            channel(pins)
        print(caught.value)
    else:
        channel(pins)


# Two mixed nets, first on row 0 and second on row 1, with risers 100 nm apart at x = 5 um
@pytest.mark.parametrize("pins, crossing", [
    ([("first", 0, True), ("first", 5000, False), ("second", 1000, False), ("second", 5100, True)], True),
    ([("first", 0, False), ("first", 5000, True), ("second", 1000, True), ("second", 5100, False)], False),
], ids=["crossing", "clear"])
def test_channel_refuses_crossing_risers(pins, crossing):
    if crossing:
        with pytest.raises(placement.LayoutError, match="cross") as caught:
            channel(pins)
        print(caught.value)
    else:
        packed = channel(pins)
        assert packed.rows == {"first": 0, "second": 1}, f"rows {packed.rows}"


# Opened guard ring

@pytest.fixture
def p_finger():
    layout = db.Layout()
    layout.dbu = 0.001
    # The amplifier's first p switch, whose width the sizing sets
    switch = next(t for t in sized("summing_amp")["transistors"] if t["model"] == "pfet_01v8_lvt")
    name = placement.cell_name(switch["model"], switch["w"], switch["l"])
    cell = placement.load_cell(layout, str(built(devices("summing_amp") / f"{name}.gds")))
    return layout, placement.TransistorCell(layout, cell)


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_open_ring_removes_one_side(p_finger, side):
    layout, original = p_finger
    opened = placement.open_ring(layout, original, side)
    ring = region(layout, original.cell, placement.TAP)
    hole = (db.Region(ring.bbox()) - ring).bbox()
    far = 100000
    if side == "top":
        inner = hole.top
        beyond, opposite = db.Region(db.Box(-far, inner, far, far)), db.Region(db.Box(-far, -far, far, hole.bottom))
    else:
        inner = hole.bottom
        beyond, opposite = db.Region(db.Box(-far, -far, far, inner)), db.Region(db.Box(-far, hole.top, far, far))
    print(f"{opened.cell.name}: ring's inner edge at y = {inner} nm")

    # Remove every tap, li and licon shape past the inner edge and keep the rest
    for spec in (placement.TAP, placement.LI, placement.LICON):
        before = region(layout, original.cell, spec)
        after = region(layout, opened.cell, spec)
        assert (after & beyond).is_empty(), f"layer {spec} remains beyond the {side} ring's inner edge"
        assert ((before - beyond) ^ after).is_empty(), f"layer {spec} changed outside the {side} side"
        assert not (before & beyond).is_empty(), f"the original finger has no layer {spec} on its {side} side"
    tap = region(layout, opened.cell, placement.TAP)
    for name, side_box in (("left", db.Box(-far, -far, hole.left, far)), ("right", db.Box(hole.right, -far, far, far)),
                           ("opposite", opposite.bbox())):
        kept = (ring & db.Region(side_box)) - beyond
        assert not kept.is_empty() and (((tap & db.Region(side_box)) - beyond) ^ kept).is_empty(), (
            f"the {name} side of the ring lost tap when the {side} side was opened")

    # Keep the device layers as they were
    for spec in (placement.DIFF, POLY, placement.PSDM, placement.MET1, placement.NWELL):
        assert (region(layout, original.cell, spec) ^ region(layout, opened.cell, spec)).is_empty(), (
            f"layer {spec} changed when the {side} side was opened")
    assert (opened.boundary, opened.stubs, opened.gate) == (original.boundary, original.stubs, original.gate)

    # Keep the ring implant 125 nm past the remaining tap, cut ends included
    implant = region(layout, opened.cell, placement.NSDM)
    assert (tap - implant).is_empty(), "tap lies outside the ring implant"
    short = implant.enclosing_check(tap, IMPLANT_ENCLOSURE)
    assert short.is_empty(), (f"nsdm encloses the tap by less than {IMPLANT_ENCLOSURE} nm at "
                              + ", ".join(str(pair) for pair in short.each()))


# Shared via of same-net risers

def risers(xs):
    # Draw same-net risers from above onto one track, in the order given
    block = placement.Block({"cell": "risers", "ports": [], "transistors": []}, "")
    track = placement.Channel("test", True)
    for x in xs:
        track.pins.append(placement.Pin("net", x, True, lambda: track.y1 + 2000))
    track.assign()
    track.y0 = 0
    track.y1 = track.height()
    block.channels = (track,)
    block.draw_wiring()
    cell = block.canvas.cell
    layers = [region(block.layout, cell, spec) for spec in (placement.VIA1, placement.MET1, placement.MET2)]
    return layers + [track.track_y("net")]


RISER_GAPS = [100, 255, 260, 300, 315, 320, 395, 400]


@pytest.mark.parametrize("gap", RISER_GAPS, ids=[f"{gap}nm" for gap in RISER_GAPS])
def test_same_net_risers_share_one_via_inside_320nm(gap):
    vias, metal, track, y = risers((0, gap))
    expected = 1 if gap < SHARED_VIA_REACH else 2
    print(f"risers {gap} nm apart: {vias.count()} via1, {metal.count()} met1 pieces")
    assert vias.count() == expected, f"risers {gap} nm apart land on {vias.count()} via1, expected {expected}"
    for via in vias.each():
        box = via.bbox()
        assert box.width() == box.height() == VIA1_SIZE, f"via1 {box} is not one 150 nm cut"
    assert (vias - track).is_empty(), f"a via1 of risers {gap} nm apart misses the met2 track"
    assert vias.space_check(VIA1_SPACE).is_empty(), f"two via1 of risers {gap} nm apart are closer than 170 nm"

    # Reach a via from every riser on met1
    for x in (0, gap):
        riser = metal.interacting(point(x, y))
        assert riser.count() == 1 and riser.interacting(vias).count() == 1, (
            f"the riser at x = {x} nm reaches no via1 on met1")
    if expected == 1:
        assert metal.count() == 1, f"risers {gap} nm apart sharing a via1 are not joined on met1"


@pytest.mark.parametrize("gap", RISER_GAPS, ids=[f"{gap}nm" for gap in RISER_GAPS])
def test_same_net_risers_keep_met1_spacing(gap):
    vias, metal, track, y = risers((0, gap))
    short = metal.space_check(MET1_SPACE)
    print(f"risers {gap} nm apart: {short.count()} met1 spacing or notch errors")
    assert short.is_empty(), (f"risers {gap} nm apart leave met1 closer than {MET1_SPACE} nm: "
                              + ", ".join(str(pair) for pair in short.each()))


@pytest.mark.parametrize("xs", [(0, 300, 600), (0, 600, 300), (300, 0, 600)], ids=["0_300_600", "0_600_300", "300_0_600"])
def test_same_net_riser_chain_reaches_a_via(xs):
    vias, metal, track, y = risers(xs)
    print(f"risers at {xs} nm: via1 at {[via.bbox().center().x for via in vias.each()]}")
    assert vias.space_check(VIA1_SPACE).is_empty(), f"via1 of risers at {xs} nm are closer than 170 nm"
    assert (vias - track).is_empty(), f"a via1 of risers at {xs} nm misses the met2 track"
    for x in xs:
        riser = metal.interacting(point(x, y))
        assert riser.interacting(vias).count() >= 1, f"the riser at x = {x} nm reaches no via1 on met1"
    short = metal.space_check(MET1_SPACE)
    assert short.is_empty(), f"risers at {xs} nm leave met1 closer than {MET1_SPACE} nm"


# Plate under fg_minus

class Nets:
    # Trace conductors of a GDS from li to met4

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        top = self.layout.top_cell()
        self.layers = {spec: region(self.layout, top, spec) for spec in STACK}
        self.labels = [(name, x, y, LABELS[spec]) for spec in LABELS for name, x, y in texts(self.layout, top, spec)]

    def trace(self, spec, seed):
        # Grow a net through the cuts until it stops changing
        net = {layer: db.Region() for layer in STACK}
        net[spec] = self.layers[spec].interacting(seed)
        changed = True
        while changed:
            changed = False
            for index, layer in enumerate(STACK):
                for neighbour in STACK[max(index - 1, 0):index + 2]:
                    if neighbour == layer:
                        continue
                    reached = self.layers[layer].interacting(net[neighbour])
                    if not (reached - net[layer]).is_empty():
                        net[layer] = (net[layer] + reached).merged()
                        changed = True
        return net

    def names(self, net):
        return sorted({name for name, x, y, spec in self.labels if not net[spec].interacting(point(x, y)).is_empty()})

    def label(self, name, spec):
        found = [(x, y) for label, x, y, layer in self.labels if label == name and layer == spec]
        assert len(found) == 1, f"{len(found)} labels of {name} on layer {spec}"
        return found[0]


@pytest.fixture(scope="module")
def plate():
    nets = Nets(built(BUILD / "gds" / "summing_amp.gds"))
    x, y = nets.label("fg_minus", placement.MET3)
    fg_minus = nets.trace(placement.MET3, point(x, y))
    track = nets.layers[placement.MET3].interacting(point(x, y))
    band = db.Region(track.bbox().enlarged(0, placement.PLATE_HALF))
    metal = nets.layers[placement.MET2]
    plate_metal = metal.interacting(band) - metal.interacting(fg_minus[placement.MET2])
    print(f"fg_minus track {track.bbox()}, {fg_minus[placement.VIA2].count()} via2, "
          f"{plate_metal.count()} plate pieces")
    return nets, fg_minus, track, band, plate_metal


def test_plate_fg_minus_track_on_met3(plate):
    nets, fg_minus, track, band, plate_metal = plate
    assert nets.names(fg_minus) == ["fg_minus"], f"the fg_minus met3 track joins {nets.names(fg_minus)}"
    assert track.bbox().width() > 10000, f"the fg_minus met3 track {track.bbox()} is shorter than 10 um"
    vias = fg_minus[placement.VIA2]
    assert vias.count() >= 2, "the fg_minus track has fewer than two via stacks"
    for piece in (fg_minus[placement.MET2] & band).each():
        within = vias.interacting(db.Region(piece))
        assert within.count() <= 1, f"fg_minus met2 {piece.bbox()} joins {within.count()} via stacks beside met3"


def test_plate_every_fg_minus_via2_has_a_met3_pad(plate):
    nets, fg_minus, track, band, plate_metal = plate
    margin = (placement.PAD - placement.VIA2_SIZE) // 2
    for via in fg_minus[placement.VIA2].each():
        pad = db.Region(via.bbox().enlarged(margin, margin))
        assert (pad - fg_minus[placement.MET3]).is_empty(), f"fg_minus via2 {via.bbox()} has no 400 nm met3 pad"
        assert (pad - fg_minus[placement.MET2]).is_empty(), f"fg_minus via2 {via.bbox()} has no 400 nm met2 pad"


def test_plate_is_vss_tied_through_via1_and_mcon(plate):
    nets, fg_minus, track, band, plate_metal = plate
    assert not plate_metal.is_empty(), "no met2 plate under the fg_minus track"
    names = nets.names(nets.trace(placement.MET2, plate_metal))
    print(f"plate net {names}")
    assert names == ["vss"], f"the plate under fg_minus is on {names}, not vss"
    for piece in plate_metal.each():
        assert band.bbox().contains(piece.bbox().p1) and band.bbox().contains(piece.bbox().p2), (
            f"plate piece {piece.bbox()} leaves the band under the track")
        ties = nets.layers[placement.VIA1] & db.Region(piece)
        landed = nets.layers[placement.MET1].interacting(ties)
        contacts = nets.layers[placement.MCON].interacting(landed)
        assert not ties.is_empty() and not contacts.is_empty(), (
            f"plate piece {piece.bbox()} has no via1 and mcon tie down to the li shield")

    # Lay the plate under the whole track except the holes around its via stacks
    holes = db.Region()
    for via in list(fg_minus[placement.VIA1].each()) + list(fg_minus[placement.VIA2].each()):
        centre = via.bbox().center()
        holes.insert(db.Box(centre, centre).enlarged(placement.PLATE_HOLE, placement.PLATE_HOLE))
    bare = track - plate_metal - holes
    assert bare.is_empty(), "the fg_minus track lies over no plate at " + ", ".join(
        str(piece.bbox()) for piece in bare.each())


def test_plate_keeps_met2_spacing_from_fg_minus_pads(plate):
    nets, fg_minus, track, band, plate_metal = plate
    pads = fg_minus[placement.MET2] & band
    assert not pads.is_empty(), "no fg_minus met2 pads under the track"
    assert plate_metal.interacting(pads).is_empty(), "a plate piece touches a fg_minus met2 pad"
    short = pads.separation_check(plate_metal, MET2_SPACE)
    assert short.is_empty(), (f"the plate comes closer than {MET2_SPACE} nm to a fg_minus pad at "
                              + ", ".join(str(pair) for pair in short.each()))


# Bad inputs

def garbled_text(circuit, path):
    path.write_text(json.dumps(circuit)[:200])


def rename_key(key):
    def change(circuit, path):
        circuit[key + "_garbled"] = circuit.pop(key)
        path.write_text(json.dumps(circuit))
    return change


def drop_key(key):
    def change(circuit, path):
        del circuit[key]
        path.write_text(json.dumps(circuit))
    return change


def set_finger(field, value, name):
    def change(circuit, path):
        for transistor in circuit["transistors"]:
            if transistor["name"] == name:
                transistor[field] = value
        path.write_text(json.dumps(circuit))
    return change


def drop_finger_key(field, name):
    def change(circuit, path):
        for transistor in circuit["transistors"]:
            if transistor["name"] == name:
                del transistor[field]
        path.write_text(json.dumps(circuit))
    return change


def pair_fingers(count):
    # Keep 5 um fingers, so that the device cells exist and only the pattern is wrong
    def change(circuit, path):
        for transistor in circuit["transistors"]:
            if transistor["group"] == "pair":
                transistor["nf"] = count
                transistor["w"] = 5.0 * count
        path.write_text(json.dumps(circuit))
    return change


BAD_INPUTS = {
    "garbled_json": (garbled_text, "place: "),
    "missing_ports": (drop_key("ports"), "missing key 'ports'"),
    "missing_transistors": (drop_key("transistors"), "missing key 'transistors'"),
    "garbled_key_transistors": (rename_key("transistors"), "missing key 'transistors'"),
    "garbled_key_floating": (rename_key("floating"), "floating nets"),
    "garbled_key_resistors": (rename_key("resistors"), "resistor"),
    "missing_finger_group": (drop_finger_key("group", "M1"), "missing key 'group'"),
    "fingers_not_a_number": (set_finger("nf", "six", "MB"), "place: "),
    "fingers_null": (set_finger("nf", None, "MB"), "place: "),
    "pair_3_fingers": (pair_fingers(3), "needs 4 fingers a side"),
    "pair_5_fingers": (pair_fingers(5), "needs 4 fingers a side"),
}


def test_generator_writes_gds_from_the_sized_description(tmp_path):
    path = tmp_path / "summing_amp.json"
    path.write_text(json.dumps(sized("summing_amp")))
    output = tmp_path / "summing_amp.gds"
    result = generate("summing_amp", path, devices("summing_amp"), output)
    assert result.returncode == 0 and output.is_file(), "the unchanged sized description does not build"


@pytest.mark.parametrize("case", sorted(BAD_INPUTS))
def test_bad_sized_description_fails(tmp_path, case):
    change, message = BAD_INPUTS[case]
    circuit = copy.deepcopy(sized("summing_amp"))
    path = tmp_path / "summing_amp.json"
    change(circuit, path)
    output = tmp_path / "summing_amp.gds"
    result = generate("summing_amp", path, devices("summing_amp"), output)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1, f"{case}: exit status {result.returncode}, expected 1"
    assert not output.exists(), f"{case}: a GDS was written"
    assert lines and lines[-1].startswith("place: "), f"{case}: stderr ends in {lines[-1:]} rather than a place: message"
    assert "Traceback" not in result.stderr, f"{case}: the generator crashed instead of refusing the input"
    assert message in lines[-1], f"{case}: the message {lines[-1]!r} does not say {message!r}"


@pytest.mark.parametrize("cell", ["summing_amp", "carry_detector"])
def test_missing_device_folder_fails(tmp_path, cell):
    output = tmp_path / f"{cell}.gds"
    result = generate(cell, built(BUILD / "sized" / f"{cell}.json"), tmp_path / "no_devices", output)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1, f"{cell} without device cells: exit status {result.returncode}, expected 1"
    assert not output.exists(), f"{cell} without device cells wrote a GDS"
    assert lines and lines[-1].startswith("place: missing device cell"), (
        f"{cell} without device cells printed {lines[-1:]} on stderr")


# Repeatable output

def geometry(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index)).merged()
    labels = [(spec, text) for spec in shapes for text in texts(layout, top, spec)]
    return top.name, shapes, sorted(labels)


@pytest.mark.parametrize("cell", ["carry_detector", "summing_amp"])
def test_generator_output_is_repeatable(tmp_path, cell):
    # Build twice with different hash seeds, so that any set order shows
    outputs = []
    for seed in ("1", "2"):
        output = tmp_path / f"{cell}_{seed}.gds"
        result = generate(cell, built(BUILD / "sized" / f"{cell}.json"), devices(cell), output, seed)
        assert result.returncode == 0 and output.is_file(), f"{cell} did not build with hash seed {seed}"
        outputs.append(geometry(output))
    (first_name, first, first_labels), (second_name, second, second_labels) = outputs
    assert first_name == second_name
    assert sorted(first) == sorted(second), f"{cell}: the two builds hold different layers"
    for spec in sorted(first):
        difference = first[spec] ^ second[spec]
        print(f"{cell} layer {spec[0]}/{spec[1]}: {first[spec].count()} polygons, {difference.area()} nm2 differ")
        assert difference.is_empty(), f"{cell}: layer {spec[0]}/{spec[1]} differs between builds by {difference.area()} nm2"
    assert first_labels == second_labels, f"{cell}: the labels differ between builds"
