"""karsum command line."""

import argparse
import sys
from pathlib import Path

from . import carry_detector, sd4_digit, summing_amp, summing_array, xschem
from .description import load_description
from .errors import KarsumError

GENERATOR = "karsum size"


def size_command(args):
    description = load_description(args.description)
    out = Path(args.out)
    outputs = {}
    detector = carry_detector.size(description)
    amplifier = summing_amp.size(description)
    array = summing_array.size(description, amplifier)
    digit = sd4_digit.size(description, detector, amplifier, array)
    reports = [
        (detector, carry_detector.report(detector, description, GENERATOR)),
        (amplifier, summing_amp.report(amplifier, description, GENERATOR)),
        (array, summing_array.report(array, description, GENERATOR, detector, amplifier)),
        (digit, sd4_digit.report(digit, description, GENERATOR)),
    ]
    cells = {sizing.circuit.cell: sizing.circuit for sizing, _ in reports}
    for sizing, report in reports:
        cell = sizing.circuit.cell
        outputs.update({
            out / "sized" / f"{cell}.json": sizing.circuit.to_json(GENERATOR),
            out / "xschem" / f"{cell}.sch": xschem.schematic(sizing.circuit, GENERATOR, cells),
            out / "xschem" / f"{cell}.sym": xschem.symbol(sizing.circuit, GENERATOR),
            out / "reports" / f"{cell}_sizing.md": report,
        })
    outputs[out / "benches" / "summing_amp_network.spice"] = summing_amp.network(amplifier, array.circuit,
                                                                               GENERATOR)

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
