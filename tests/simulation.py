"""Tool runs shared by the comparison tests."""

import contextlib
import io
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from karsum import summing_amp
from karsum.characterise import library as kit_library
from karsum.description import load_description

ROOT = Path(__file__).resolve().parent.parent

# A figure printed by a deck's echo, one name and value a line
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the test can't run"
    return path


def run_main(main, name, *arguments):
    # Run a command line in this process and return its exit status and printed lines
    arguments = [str(argument) for argument in arguments]
    print(name, " ".join(arguments))
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        status = main(arguments)
    output = buffer.getvalue()
    print(output, end="")
    return status, output.splitlines()


def generate(cell, circuit_path, device_folder, output, seed="0"):
    # Run one cell's layout generator as make does
    command = [sys.executable, str(ROOT / "layout" / f"{cell}.py"), str(circuit_path), str(device_folder), str(output)]
    print("running:", " ".join(command))
    environment = dict(os.environ, PYTHONHASHSEED=seed)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result


def run(command, folder, env=None):
    command = [str(part) for part in command]
    print(f"running in {folder}: {shlex.join(command)}", flush=True)
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)


def ngspice(deck, folder):
    """Run one deck in batch and return its log, which is also kept beside the deck."""
    result = run([tool("ngspice"), "-b", deck.name], folder)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode} on {deck}:\n{log[-3000:]}"
    return log


def bench_body(bench, root=ROOT):
    """A bench deck less its title line, with $ROOT filled in and its own includes given as full paths."""
    text = bench.read_text().replace("$ROOT", str(root))
    text = re.sub(r"(?mi)^(\s*\.include\s+)(?![/$])(\S+)",
                  lambda match: match.group(1) + str(bench.parent / match.group(2)), text)
    return text.split("\n", 1)[1]


def figures_of(log, pattern=FIGURE):
    """Every printed figure of a log by name; an unparsed or infinite value fails the test."""
    figures = {}
    for line in log.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            pytest.fail(f"unparsed figure line: {line!r}")
        if not math.isfinite(value):
            pytest.fail(f"figure line without a finite value: {line!r}")
        figures[match.group(1)] = value
    return figures


def size_and_netlist(folder, design, cell, ports):
    """Size a description into folder/build and netlist one cell with xschem, as the Makefile does."""
    library = kit_library()
    xschem = tool("xschem")
    tool("ngspice")

    # size into the test's own folder
    result = run([sys.executable, "-m", "karsum", "size", design, "--out", folder / "build"], ROOT)
    assert result.returncode == 0, f"karsum size failed:\n{result.stderr}"

    # netlist the schematic, with the folder that xschem keeps under HOME
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    netlist_folder = folder / "netlist"
    netlist_folder.mkdir(exist_ok=True)
    rcfile = library.parents[1] / "xschem" / "xschemrc"
    result = run([xschem, "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl",
                  "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory",
                  "-o", netlist_folder, folder / "build" / "xschem" / f"{cell}.sch"], folder)
    netlist = netlist_folder / f"{cell}.spice"
    assert result.returncode == 0, f"xschem failed:\n{result.stdout}{result.stderr}"
    assert netlist.is_file() and f".subckt {cell} {ports}" in netlist.read_text(), \
        f"xschem wrote no subcircuit {cell} to {netlist}"
    return library, netlist


# Models at any corner, from the pieces of the kit's combined library

KIT_PASSIVES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
KIT_MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                   "models_capacitors"]
KIT_SWITCHES = ["mc_mm_switch=0", "mc_pr_switch=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]


def corner_files(corner):
    """The files of the kit's combined library that make one corner, in the order of its .lib sections."""
    parameters, rescap = KIT_PASSIVES[corner.passives]
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/{model}.spice" for model in KIT_MODEL_FILES]
    files += [f"corners/{corner.process}.spice",
              f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice",
              f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    return files


def corner_header(name, corner, pdk_root=None):
    """Models, temperature and supply of one corner, from the files that the kit's .lib sections include.

    The kit's sections give ss and ff transistors nominal passives only, so the header includes the
    files itself to put the passives at their own corner."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so no corner header can be written")
    if corner.passives not in KIT_PASSIVES:
        pytest.fail(f"{name}: passives {corner.passives!r} are none of {', '.join(KIT_PASSIVES)}")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    files = corner_files(corner)

    # Refuse a corner whose pieces are not all in the kit
    missing = [file for file in files if not (combined / file).is_file()]
    if missing:
        pytest.fail(f"{name}: the kit under {combined} has no " + ", ".join(missing))

    lines = [f"* models at {name}: {corner.process} transistors, {corner.passives} passives"]
    lines += [f".param {switch}" for switch in KIT_SWITCHES]
    lines += [f".include {combined / file}" for file in files]
    lines += [f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


# Summing amplifier and its loop probe

SUMMING_AMP_DESIGN = ROOT / "designs" / "sd4_digit.yaml"
SUMMING_AMP_PORTS = "fg_plus fg_minus reset vref ibias sum vdd vss"
LOOP_SCRIPT = ROOT / "benches" / "summing_amp_loop.py"


def build_summing_amp(folder):
    """Size the amplifier into folder/build and netlist its schematic, with its sizing and bench network."""
    library, netlist = size_and_netlist(folder, SUMMING_AMP_DESIGN, "summing_amp", SUMMING_AMP_PORTS)
    network = folder / "build" / "benches" / "summing_amp_network.spice"
    assert network.is_file(), f"karsum size wrote no {network}"
    sizing = summing_amp.size(load_description(SUMMING_AMP_DESIGN))
    return {"folder": folder, "library": library, "netlist": netlist, "network": network,
            "figures": sizing.figures, "sizing": sizing}


def run_loop_script(built, netlist, folder, header):
    """Run the loop probe on a netlist in its own folder, with the sized folder's bench network."""
    folder.mkdir()
    header_path = folder / "header.spice"
    header_path.write_text(header)
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header_path), SIGNOFF_DIR=str(folder))
    return run([sys.executable, LOOP_SCRIPT], built["folder"], env=env)
