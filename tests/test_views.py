"""LEF writer and floorplan image tests."""

import importlib.util
import os
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from simulation import tool

ROOT = Path(__file__).resolve().parent.parent
ARRAY_GDS = ROOT / "build" / "gds" / "summing_array.gds"
AMPLIFIER_GDS = ROOT / "build" / "gds" / "summing_amp.gds"
LEF_SCRIPT = ROOT / "layout" / "lef.tcl"
IMAGE_SCRIPT = ROOT / "layout" / "floorplan_image.py"
CELL = "summing_array"
LEF_LAYERS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}
TOLERANCE = 0.005


def cell_ports(name):
    with open(ROOT / "signoff" / "sd4_digit.toml", "rb") as handle:
        config = tomllib.load(handle)
    return next(cell["ports"].split() for cell in config["cell"] if cell["name"] == name)


PORTS = cell_ports(CELL)


def write_lef(gds, output, ports=PORTS, cell=CELL):
    # Run the LEF writer as the Makefile does
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    command = [tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc), str(LEF_SCRIPT)]
    environment = dict(os.environ, KARSUM_GDS=str(gds), KARSUM_CELL=cell, KARSUM_PORTS=" ".join(ports),
                       KARSUM_LEF=str(output))
    print(f"running: KARSUM_GDS={gds} KARSUM_CELL={cell} KARSUM_LEF={output} {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith("lef:")))
    print(result.stderr, end="", file=sys.stderr)
    return result


def read_lef(path):
    # Read the macro's origin, size, pins and obstructions, each as (layer, rectangle)
    macro = {"pins": {}, "obs": []}
    shapes = None
    layer = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "ORIGIN":
            macro["origin"] = (float(words[1]), float(words[2]))
        elif words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            shapes = macro["pins"].setdefault(words[1], [])
        elif words[0] == "OBS":
            shapes = macro["obs"]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            shapes.append((layer, tuple(float(word) for word in words[1:5])))
        elif words[0] == "END" and len(words) == 1 and shapes is macro["obs"]:
            shapes = None
    return macro


def gds_labels(path, cell=CELL):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    labels = []
    for key, layer_name in LEF_LAYERS.items():
        index = layout.find_layer(*key)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text.to_dtype(layout.dbu)
                labels.append((text.string, layer_name, text.x, text.y))
    return layout, top, labels


def edited_copy(tmp_path, edit):
    # Write a copy of the array with its top cell's labels changed
    layout = db.Layout()
    layout.read(str(ARRAY_GDS))
    edit(layout, layout.cell(CELL))
    copy = tmp_path / "edited.gds"
    layout.write(str(copy))
    return copy


def each_label(layout, top):
    for key in LEF_LAYERS:
        index = layout.find_layer(*key)
        if index is None:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text():
                yield shape


@pytest.fixture(scope="module")
def array_lef(tmp_path_factory):
    assert ARRAY_GDS.is_file(), f"{ARRAY_GDS} is missing; run make layout"
    output = tmp_path_factory.mktemp("lef") / f"{CELL}.lef"
    result = write_lef(ARRAY_GDS, output)
    assert result.returncode == 0, result.stderr
    return output


# LEF of the summing array

def test_lef_size_matches_the_gds_bounding_box(array_lef):
    layout = db.Layout()
    layout.read(str(ARRAY_GDS))
    box = layout.cell(CELL).dbbox()
    macro = read_lef(array_lef)
    width, height = macro["size"]
    x_origin, y_origin = macro["origin"]
    print(f"LEF: {width} by {height} um, origin ({x_origin}, {y_origin}); "
          f"KLayout: ({box.left}, {box.bottom}; {box.right}, {box.top}) um")
    assert abs(width - box.width()) <= TOLERANCE
    assert abs(height - box.height()) <= TOLERANCE
    assert abs(-x_origin - box.left) <= TOLERANCE
    assert abs(-y_origin - box.bottom) <= TOLERANCE


def test_lef_holds_exactly_the_ports_in_order(array_lef):
    pins = list(read_lef(array_lef)["pins"])
    print(f"pins: {' '.join(pins)}")
    assert pins == PORTS


def test_lef_pins_in_the_other_order(tmp_path):
    reversed_ports = PORTS[::-1]
    output = tmp_path / "reversed.lef"
    assert write_lef(ARRAY_GDS, output, reversed_ports).returncode == 0
    pins = list(read_lef(output)["pins"])
    print(f"pins: {' '.join(pins)}")
    assert pins == reversed_ports


def test_lef_pin_covers_its_label(array_lef):
    macro = read_lef(array_lef)
    x_origin, y_origin = macro["origin"]
    _, _, labels = gds_labels(ARRAY_GDS)
    for name, layer, x, y in labels:
        x, y = x + x_origin, y + y_origin
        covering = [rect for shape_layer, rect in macro["pins"][name]
                    if shape_layer == layer and rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]]
        print(f"{name}: label on {layer} at ({x:.3f}, {y:.3f}) um, under {len(covering)} pin rectangles")
        assert covering, f"no {layer} rectangle of pin {name} holds its label"
        assert not any(shape_layer == layer and rect[0] < x < rect[2] and rect[1] < y < rect[3]
                       for shape_layer, rect in macro["obs"]), f"{name}'s label lies inside an obstruction"


def test_lef_of_the_amplifier_puts_inner_nets_under_obs_and_leaves_the_wells_out(tmp_path):
    # Every net of the array is a port, so only the amplifier has metal for OBS
    output = tmp_path / "summing_amp.lef"
    assert write_lef(AMPLIFIER_GDS, output, cell_ports("summing_amp"), "summing_amp").returncode == 0
    macro = read_lef(output)
    obstructed = {layer for layer, _ in macro["obs"]}
    layers = obstructed | {layer for shapes in macro["pins"].values() for layer, _ in shapes}
    print(f"OBS layers: {' '.join(sorted(obstructed))}; all layers: {' '.join(sorted(layers))}")
    assert {"li1", "met1"} <= obstructed
    assert layers <= {"li1", "met1", "met2", "met3", "met4"}


def test_lef_first_line_names_its_command(array_lef):
    first = array_lef.read_text().splitlines()[0]
    print(first)
    assert first.startswith("# Generated by layout/lef.tcl")
    assert "magic -dnull -noconsole" in first
    assert f"KARSUM_CELL={CELL}" in first
    assert str(ROOT) not in first


def test_lef_is_byte_stable(tmp_path):
    output = tmp_path / f"{CELL}.lef"
    assert write_lef(ARRAY_GDS, output).returncode == 0
    first = output.read_bytes()
    assert write_lef(ARRAY_GDS, output).returncode == 0
    print(f"two runs, {len(first)} bytes each")
    assert output.read_bytes() == first


def test_lef_path_inside_the_project_is_written_relative(tmp_path):
    output = tmp_path / f"{CELL}.lef"
    assert write_lef(ARRAY_GDS.resolve(), output).returncode == 0
    first = output.read_text().splitlines()[0]
    print(first)
    assert "KARSUM_GDS=build/gds/summing_array.gds " in first


# LEF writer failures

def assert_fails(result, output, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_lef_of_a_missing_gds_fails(tmp_path):
    output = tmp_path / "missing.lef"
    output.write_text("an earlier LEF\n")
    assert_fails(write_lef(tmp_path / "no_such.gds", output), output, "no GDS at")


def test_lef_of_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    output = tmp_path / "garbled.lef"
    assert_fails(write_lef(garbled, output), output, f"holds no cell {CELL}")


def test_lef_of_a_missing_port_label_fails(tmp_path):
    def remove_sum(layout, top):
        for shape in each_label(layout, top):
            if shape.text_string == "sum":
                top.shapes(shape.layer).erase(shape)

    copy = edited_copy(tmp_path, remove_sum)
    output = tmp_path / "no_sum.lef"
    assert_fails(write_lef(copy, output), output, "port sum has no label in the top cell")


def test_lef_of_a_port_missing_from_the_layout_fails(tmp_path):
    output = tmp_path / "extra.lef"
    assert_fails(write_lef(ARRAY_GDS, output, PORTS + ["vdd"]), output, "port vdd has no label")


def test_lef_of_labels_on_one_spot_fails(tmp_path):
    def stack_y_on_x(layout, top):
        labels = {shape.text_string: shape for shape in each_label(layout, top)}
        spot = labels["x"].text.trans
        labels["y"].text = db.Text("y", spot)

    copy = edited_copy(tmp_path, stack_y_on_x)
    output = tmp_path / "stacked.lef"
    assert_fails(write_lef(copy, output), output, "touches the label")


def test_lef_of_a_port_named_twice_fails(tmp_path):
    output = tmp_path / "twice.lef"
    assert_fails(write_lef(ARRAY_GDS, output, PORTS + ["x"]), output, "named twice")


def test_lef_of_a_missing_cell_fails(tmp_path):
    output = tmp_path / "other.lef"
    assert_fails(write_lef(ARRAY_GDS, output, cell="sd4_digit"), output, "holds no cell sd4_digit")


# Floorplan image

def draw(*arguments):
    command = [sys.executable, str(IMAGE_SCRIPT), *map(str, arguments)]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


@pytest.mark.parametrize("width", [1200, 400])
def test_image_has_the_width_asked_for(tmp_path, width):
    output = tmp_path / "array.png"
    assert draw(ARRAY_GDS, output, "--width", width).returncode == 0
    image_width, image_height = png_size(output)
    size = output.stat().st_size
    print(f"{image_width} by {image_height} px, {size} bytes")
    assert image_width == width
    assert image_height > 0.5 * width
    assert size < 300_000


def test_image_names_its_generator(tmp_path):
    output = tmp_path / "array.png"
    assert draw(ARRAY_GDS, output, "--width", 300).returncode == 0
    assert b"Generated by layout/floorplan_image.py" in output.read_bytes()[:200]


def test_image_outlines_a_placed_block(tmp_path):
    layout = db.Layout()
    layout.read(str(ARRAY_GDS))
    parent = layout.create_cell("parent")
    parent.insert(db.CellInstArray(layout.cell(CELL).cell_index(), db.Trans(10000, 20000)))
    placed = tmp_path / "parent.gds"
    layout.write(str(placed), db.SaveLayoutOptions())
    result = draw(placed, tmp_path / "parent.png", "--width", 300)
    assert result.returncode == 0

    # The outline is the cell's own box moved by the placement
    box = layout.cell(CELL).dbbox()
    expected = f"{CELL} at ({10 + box.left:.2f}, {20 + box.bottom:.2f}; {10 + box.right:.2f}, {20 + box.top:.2f}) um"
    assert box.left == 0 and box.bottom == 0
    assert expected in result.stdout


def test_image_of_a_missing_gds_fails(tmp_path):
    output = tmp_path / "missing.png"
    result = draw(tmp_path / "no_such.gds", output)
    assert result.returncode != 0
    assert "no GDS at" in result.stderr
    assert not output.exists()


def test_image_of_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    output = tmp_path / "garbled.png"
    result = draw(garbled, output)
    assert result.returncode != 0
    assert "can't be read" in result.stderr
    assert not output.exists()


def image_module():
    specification = importlib.util.spec_from_file_location("floorplan_image", IMAGE_SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


@pytest.mark.parametrize("span, length", [(50.0, 10), (49.9, 5), (100.0, 20), (99.0, 10), (250.0, 50), (24.9, 2)])
def test_scale_bar_takes_the_longest_step_in_a_fifth(span, length):
    found = image_module().bar_length(span)
    print(f"span {span} um: bar {found} um")
    assert found == pytest.approx(length)
