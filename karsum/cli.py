"""karsum command line."""

import argparse
import sys
from pathlib import Path

from . import carry_detector, xschem
from .description import load_description
from .errors import KarsumError

GENERATOR = "karsum size"


def size_command(args):
    description = load_description(args.description)
    sizing = carry_detector.size(description)
    circuit = sizing.circuit
    outputs = {
        Path(args.out) / "sized" / f"{circuit.cell}.json": circuit.to_json(GENERATOR),
        Path(args.out) / "xschem" / f"{circuit.cell}.sch": xschem.schematic(circuit, GENERATOR),
        Path(args.out) / "xschem" / f"{circuit.cell}.sym": xschem.symbol(circuit, GENERATOR),
        Path(args.out) / "reports" / f"{circuit.cell}_sizing.md":
            carry_detector.report(sizing, description, GENERATOR),
    }

    # write only once everything is sized
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"karsum: wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="karsum", description="Sizes capacitive-input summing amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the cells of a digit description")
    size.add_argument("description")
    size.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        return size_command(args)
    except KarsumError as error:
        print(f"karsum: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
