"""karsum command line."""

import argparse
import shlex
import sys
from pathlib import Path

from . import annotate, carry_detector, sd4_digit, summing_amp, summing_array, xschem
from .description import load_description
from .errors import KarsumError

GENERATOR = "karsum size"
DESCRIPTION = "designs/sd4_digit.yaml"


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


def annotate_command(args):
    if args.check and args.out:
        raise KarsumError("annotate takes either --out or --check, not both")
    if args.check:
        return check_command(args)
    if not args.out:
        raise KarsumError("annotate needs --out FILE to write, or --check ANNOTATION to compare")

    # Sum the extraction, and write only once it has been read whole
    cell = args.cell or Path(args.extracted).stem
    print(f"karsum: reading {args.extracted}, cell {cell}", flush=True)
    annotation = annotate.read_wiring(args.extracted, cell)
    for line in annotate.summary(annotation):
        print(f"karsum: {line}")
    command = ["python3", "-m", "karsum", "annotate", args.extracted, "--out", args.out]
    if args.cell:
        command += ["--cell", args.cell]
    text = annotate.annotation_text(annotation, shlex.join(command))
    try:
        Path(args.out).write_text(text)
    except OSError as error:
        raise KarsumError(f"can't write {args.out} ({error})") from None
    print(f"karsum: wrote {args.out}")
    return 0


def check_command(args):
    print(f"karsum: checking {args.check} against {args.extracted}", flush=True)
    committed = annotate.read_annotation(args.check)
    fresh = annotate.read_wiring(args.extracted, committed.cell)

    # Size the description that reads this annotation, for the trim's step at its solved side
    description = load_description(args.description)
    named = description.amplifier.annotation
    if named is None or Path(named.path).resolve() != Path(args.check).resolve():
        reads = "no annotation" if named is None else named.path
        raise KarsumError(f"{args.description} reads {reads}, not {args.check}, so the check has no trim to hold "
                          "it to")
    print(f"karsum: sizing {args.description} for the trim's step", flush=True)
    side = summing_amp.size(description).network["trim_side"]
    comparison = annotate.compare(committed, fresh, annotate.trim_step_ff(side))
    print(f"karsum: trim side {side:g} um, one grid step {comparison.step_ff:.4f} fF")
    for line in annotate.comparison_table(comparison):
        print(line)
    if comparison.failures:
        print(f"karsum: annotation FAIL ({'; '.join(comparison.failures)})")
        return 1
    print("karsum: annotation PASS")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="karsum", description="Sizes capacitive-input summing amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the cells of a digit description")
    size.add_argument("description")
    size.add_argument("--out", default="build")
    size.set_defaults(run=size_command)

    annotation = commands.add_parser("annotate", help="sum the extracted wiring on the floating gates into an "
                                     "annotation, or check a committed one against the extraction")
    annotation.add_argument("extracted")
    annotation.add_argument("--out", help="the annotation file to write")
    annotation.add_argument("--cell", help="the extracted cell, by default the file's stem")
    annotation.add_argument("--check", metavar="ANNOTATION", help="compare this committed annotation with a fresh sum")
    annotation.add_argument("--description", default=DESCRIPTION,
                            help="the description that reads the annotation, sized for the trim's step")
    annotation.set_defaults(run=annotate_command)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except KarsumError as error:
        print(f"karsum: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
