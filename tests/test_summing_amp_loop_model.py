"""Summing amplifier loop model against the loop bench."""

import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

import pytest

from karsum.characterise import library as kit_library
from karsum.summing_amp import CORNERS, Corner
from simulation import ROOT, build_summing_amp, corner_files, corner_header, figures_of, ngspice, \
    run_loop_script, tool

EXTRACTED = ROOT / "build" / "extracted" / "summing_amp.spice"
BUILD_SIZED = ROOT / "build" / "sized" / "summing_amp.json"
BUILD_LAYOUT = ROOT / "build" / "gds" / "summing_amp.gds"
SIGNOFF_FILES = [ROOT / "signoff" / "sd4_digit.limits.toml", ROOT / "signoff" / "sd4_digit.toml"]
NETLISTS = {"schematic": False, "extracted": True}
# Loop model against the bench at the corner of least reset margin
MARGIN_TOLERANCE_DEG = 5
# Any name and value, so that a garbled value is caught rather than passed over
FIGURE = re.compile(r"^(\w+) = (.*)$")


# Reading a bench run

def reset_margin(result, label):
    if result.returncode != 0:
        pytest.fail(f"{label}: the loop script exited with {result.returncode}:\n{result.stderr[-2000:]}")
    figures = figures_of(result.stdout, FIGURE)
    if "pm_reset_deg" not in figures:
        pytest.fail(f"{label}: the loop script printed no pm_reset_deg:\n{result.stdout[-2000:]}")
    return figures["pm_reset_deg"]


def least_margin(margins):
    if not margins:
        pytest.fail("no bench margins to pick the least from")
    return min(margins, key=margins.get)


def margin_problem(netlist, corner, model, bench, tolerance=MARGIN_TOLERANCE_DEG):
    difference = model - bench
    print(f"{netlist}: least reset margin at {corner}, bench {bench:.2f} deg, model {model:.2f} deg, "
          f"difference {difference:+.2f}", flush=True)
    if abs(difference) > tolerance:
        return f"{netlist} at {corner}: the loop model's reset margin is {model:.2f} deg and the bench's " \
               f"{bench:.2f} deg, {difference:+.2f} apart, over {tolerance}"
    return None


def completed(stdout, returncode=0, stderr=""):
    return subprocess.CompletedProcess(["loop"], returncode, stdout, stderr)


LOOP_OUTPUT = "loop: reset: unity at 81.71 MHz with 66.9 degrees\npm_reset_deg = {}\nugf_reset_mhz = 81.7064\n"


def test_reset_margin_is_read():
    assert reset_margin(completed(LOOP_OUTPUT.format("66.928")), "tt") == 66.928


@pytest.mark.parametrize("stdout", ["loop: reset: unity at 81.71 MHz\nugf_reset_mhz = 81.7064\n",
                                    LOOP_OUTPUT.format("6x.9"), LOOP_OUTPUT.format(""),
                                    LOOP_OUTPUT.format("nan"), ""])
def test_missing_or_garbled_margin_fails(stdout):
    with pytest.raises(pytest.fail.Exception):
        reset_margin(completed(stdout), "tt")


def test_failed_loop_script_fails():
    with pytest.raises(pytest.fail.Exception, match="exited with 1"):
        reset_margin(completed(LOOP_OUTPUT.format("66.928"), 1, "Error: ngspice exited with 1"), "tt")


@pytest.mark.parametrize("margins", [{"ss_hot": 52.5, "ss_125c_1v71_low": 45.25},
                                     {"ss_125c_1v71_low": 45.25, "ss_hot": 52.5}])
def test_least_margin_is_picked(margins):
    assert least_margin(margins) == "ss_125c_1v71_low"


def test_least_margin_of_nothing_fails():
    with pytest.raises(pytest.fail.Exception):
        least_margin({})


@pytest.mark.parametrize("model, problem", [(55.1, True), (54.9, False), (44.9, True), (45.1, False)])
def test_margin_tolerance(model, problem):
    assert (margin_problem("schematic", "tt", model, 50.0) is not None) == problem


# Corner headers

def test_header_holds_the_corner():
    header = corner_header("ss_125c_1v71_low", CORNERS["ss_125c_1v71_low"])
    print(header)
    lines = header.splitlines()
    assert ".temp 125" in lines and ".param vdd=1.71" in lines
    for piece in ("parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                  "corners/ss.spice", "corners/ss/specialized_cells.spice", "res_low__cap_low.spice",
                  "res_low__cap_low__lin.spice"):
        assert sum(line.endswith("/" + piece) for line in lines) == 1, f"the header has no single {piece}"


def test_header_of_an_unknown_process_fails():
    with pytest.raises(pytest.fail.Exception, match="parameters_fet_nokit.spice"):
        corner_header("nokit", Corner("ss_hot", "nokit", "low", 125.0, 1.71))


def test_header_of_unknown_passives_fails():
    with pytest.raises(pytest.fail.Exception, match="passives 'nokit'"):
        corner_header("nokit", Corner("ss_hot", "ss", "nokit", 125.0, 1.71))


def test_header_with_a_file_missing_fails(tmp_path):
    # Lay out every piece of the corner as an empty file, then take one away
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    corner = CORNERS["ff_125c_1v71_high"]
    for file in corner_files(corner):
        (combined / file).parent.mkdir(parents=True, exist_ok=True)
        (combined / file).write_text("")
    assert corner_header("ff_125c_1v71_high", corner, tmp_path)
    (combined / "rescap" / "res_high__cap_high__lin.spice").unlink()
    with pytest.raises(pytest.fail.Exception, match=r"has no rescap/res_high__cap_high__lin\.spice"):
        corner_header("ff_125c_1v71_high", corner, tmp_path)


def test_corners_match_the_signoff_corners():
    signoff = {}
    for path in SIGNOFF_FILES:
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            res, cap = entry.get("res", "typical"), entry.get("cap", "typical")
            assert res == cap, f"{path}: {entry['name']} moves res and cap apart"
            signoff[entry["name"]] = (entry["process"], res, float(entry["temp"]), float(entry["vdd"]))
    ours = {name: (corner.process, corner.passives, corner.temperature, corner.vdd)
            for name, corner in CORNERS.items()}
    assert ours == signoff


KIT_PROBE = """\
vgate g 0 0.9
vnfet dn 0 0.9
xnfet dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
vsupply s 0 1.8
vpfet dp 0 0.9
xpfet dp 0 s s sky130_fd_pr__pfet_01v8 w=5 l=1
vresistor r 0 1
xresistor r 0 0 sky130_fd_pr__res_high_po_0p35 l=9.1
vcapacitor c 0 dc 0 ac 1
xcapacitor c 0 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9
.control
set num_threads=1
op
let nfet_ua = -i(vnfet) * 1e6
let pfet_ua = i(vpfet) * 1e6
let resistor_kohm = -1e-3 / i(vresistor)
echo "nfet_ua = $&nfet_ua"
echo "pfet_ua = $&pfet_ua"
echo "resistor_kohm = $&resistor_kohm"
ac lin 1 1meg 1meg
let capacitor_ff = imag(-i(vcapacitor)) / (2 * pi * 1e6) * 1e15
echo "capacitor_ff = $&capacitor_ff"
.endc
.end
"""


def kit_probe(folder, models):
    folder.mkdir()
    deck = folder / "probe.sp"
    deck.write_text(f"* kit devices\n{models}{KIT_PROBE}")
    return figures_of(ngspice(deck, folder), FIGURE)


def test_header_matches_the_kit_sections(tmp_path):
    # The kit's own sections cover ss with typical passives and tt with low ones
    tool("ngspice")
    library = kit_library()
    cases = {"ss": Corner("ss_cold", "ss", "typical", 27.0, 1.8), "ll": Corner("tt", "tt", "low", 27.0, 1.8)}
    runs = {}
    for section, corner in cases.items():
        runs[f"header_{section}"] = corner_header(section, corner)
        runs[f"kit_{section}"] = f".lib {library} {section}\n.temp 27\n"
    with ThreadPoolExecutor(max_workers=min(len(runs), os.cpu_count() or 1)) as pool:
        figures = dict(zip(runs, pool.map(lambda name: kit_probe(tmp_path / name, runs[name]), runs)))
    for section in cases:
        ours, kit = figures[f"header_{section}"], figures[f"kit_{section}"]
        print(f"{section}: header {ours}, kit {kit}")
        assert set(ours) == set(kit) == {"nfet_ua", "pfet_ua", "resistor_kohm", "capacitor_ff"}
        for name in kit:
            assert ours[name] == pytest.approx(kit[name], rel=1e-6), f"{section}: {name} differs from the kit"
    assert figures["kit_ll"]["capacitor_ff"] < 0.98 * figures["header_ss"]["capacitor_ff"], \
        "the low passives do not lower the MIM capacitance"


# Loop bench at every corner

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_summing_amp(tmp_path_factory.mktemp("summing_amp_loop"))


def check_extraction_is_current(fresh, extracted=EXTRACTED, sized=BUILD_SIZED, layout=BUILD_LAYOUT):
    assert extracted.is_file(), f"{extracted} is missing; make build/extracted/summing_amp.spice writes it"

    # Refuse an extraction of another sizing than the model's
    assert sized.is_file() and sized.read_text() == fresh.read_text(), \
        f"{sized} differs from a fresh sizing; run make build/extracted/summing_amp.spice"
    assert layout.is_file() and extracted.stat().st_mtime >= layout.stat().st_mtime >= sized.stat().st_mtime, \
        f"{extracted} is older than its layout or sizing; run make build/extracted/summing_amp.spice"


@pytest.mark.parametrize("fault, message", [(None, None), ("missing", "is missing"),
                                            ("resized", "differs from a fresh sizing"),
                                            ("old", "older than its layout")])
def test_extraction_must_be_current(tmp_path, fault, message):
    paths = {name: tmp_path / name for name in ("fresh.json", "sized.json", "layout.gds", "extracted.spice")}
    for second, path in enumerate(paths.values()):
        path.write_text("{}" if path.suffix == ".json" else "x")
        os.utime(path, (1000 + second, 1000 + second))
    if fault == "missing":
        paths["extracted.spice"].unlink()
    elif fault == "resized":
        paths["fresh.json"].write_text('{"l": 6.57}')
    elif fault == "old":
        os.utime(paths["extracted.spice"], (999, 999))
    arguments = [paths[name] for name in ("fresh.json", "extracted.spice", "sized.json", "layout.gds")]
    if fault is None:
        check_extraction_is_current(*arguments)
    else:
        with pytest.raises(AssertionError, match=message):
            check_extraction_is_current(*arguments)


def bench_margins(built):
    """Reset margin of the loop bench at every corner, on the schematic and on the extraction."""
    netlists = {"schematic": built["netlist"], "extracted": EXTRACTED}
    jobs = {(netlist, corner): (path, built["folder"] / f"loop_{netlist}_{corner}", corner_header(corner, at))
            for netlist, path in netlists.items() for corner, at in CORNERS.items()}
    margins = {netlist: {} for netlist in netlists}
    workers = min(len(jobs), os.cpu_count() or 1)
    print(f"running {len(jobs)} loop benches on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_loop_script, built, *job): key for key, job in jobs.items()}
        for future in as_completed(futures):
            netlist, corner = futures[future]
            margins[netlist][corner] = reset_margin(future.result(), f"{netlist} at {corner}")
            print(f"{netlist} at {corner}: bench reset margin {margins[netlist][corner]:.2f} deg", flush=True)
    return margins


def test_loop_model_matches_the_bench_at_the_least_margin(built):
    check_extraction_is_current(built["folder"] / "build" / "sized" / "summing_amp.json")
    margins = bench_margins(built)
    model = built["sizing"].model

    problems = []
    for netlist, extracted in NETLISTS.items():
        print(f"{netlist}: reset margin (deg)   bench   model")
        for corner in CORNERS:
            print(f"  {corner:<20} {margins[netlist][corner]:13.2f} "
                  f"{model.figures(corner, extracted=extracted)['reset_pm_deg']:7.2f}")
        corner = least_margin(margins[netlist])
        predicted = model.figures(corner, extracted=extracted)["reset_pm_deg"]
        problems.append(margin_problem(netlist, corner, predicted, margins[netlist][corner]))
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)
