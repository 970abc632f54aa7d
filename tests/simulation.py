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

from karsum.characterise import library as kit_library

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
