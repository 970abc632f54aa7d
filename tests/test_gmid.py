"""gm/ID and switch table tests"""

import math
import re
from pathlib import Path

import pytest

from karsum import gmid_sweep
from karsum.characterise import CORNERS, library as kit_library
from karsum.gmid import (NFET_TABLE, PFET_TABLE, SWITCH_TABLE, GmidTable, GmidTableError, SwitchTable,
                         SwitchTableError)
from simulation import FIGURE, figures_of, ngspice, tool

CASES = Path(__file__).resolve().parent / "cases"
CORNER_NAMES = sorted(name for name, _, _ in CORNERS)
OPERATING_POINT_TOLERANCE = 0.02
CAPACITANCE_TOLERANCE = 0.05
RON_TOLERANCE = 0.02
FREQUENCY = 1e6
NGSPICE_ERROR = re.compile(r"\berror\b|\bfatal\b|singular matrix|timestep too small|aborted|no convergence",
                           re.IGNORECASE)

# Looked-up points: name, table, corner, L, gm/ID, VSB, current. The reference points put W
# within 2% of the tables' 5 um, just inside the kit's bin from 5 um to 7 um. The points in the
# bin put W further in, where the model's own width dependence moves gds and Cgb per um. They
# miss the gds limit by up to about 11% and the Cgb limit by up to 6%, because the tables hold
# one width.
REFERENCE_POINTS = [
    ("nfet", NFET_TABLE, "tt", 1.0, 15.0, 0.2, 8e-6),
    ("nfet_vsb", NFET_TABLE, "tt", 1.0, 18.0, 0.15, 3.8e-6),
    ("pfet", PFET_TABLE, "tt", 1.0, 8.0, 0.0, 10e-6),
]
BIN_POINTS = [
    ("nfet_in_bin", NFET_TABLE, "tt", 1.0, 15.0, 0.2, 10e-6),
    ("nfet_vsb_near", NFET_TABLE, "tt", 1.0, 18.0, 0.15, 4e-6),
    ("nfet_vsb_in_bin", NFET_TABLE, "tt", 1.0, 18.0, 0.15, 5e-6),
    ("pfet_in_bin", PFET_TABLE, "tt", 1.0, 8.0, 0.0, 12e-6),
]
POINTS = REFERENCE_POINTS + BIN_POINTS


def case(name):
    return CASES / f"{name}.csv"


# Comparison checker

def deviation_problem(name, table, fresh, tolerance):
    if not (math.isfinite(fresh) and fresh != 0):
        return f"{name}: the fresh run gave {fresh!r}"
    deviation = table / fresh - 1
    if abs(deviation) > tolerance:
        return f"{name}: table {table:.5g} against fresh run {fresh:.5g}, {100 * deviation:+.2f}% " \
               f"(limit {100 * tolerance:g}%)"
    return None


@pytest.mark.parametrize("ratio, fails", [
    (1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True), (2.0, True), (0.5, True)])
def test_conductance_checker_limits(ratio, fails):
    problem = deviation_problem("gm", 150e-6 * ratio, 150e-6, OPERATING_POINT_TOLERANCE)
    print(f"ratio {ratio}: {problem}")
    assert (problem is not None) == fails


@pytest.mark.parametrize("ratio, fails", [
    (1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True), (2.0, True), (0.5, True)])
def test_capacitance_checker_limits(ratio, fails):
    problem = deviation_problem("Cgs", 30e-15 * ratio, 30e-15, CAPACITANCE_TOLERANCE)
    print(f"ratio {ratio}: {problem}")
    assert (problem is not None) == fails


def test_checker_catches_gm_swapped_with_gds():
    assert deviation_problem("gm", 0.86e-6, 150e-6, OPERATING_POINT_TOLERANCE) is not None
    assert deviation_problem("gds", 150e-6, 0.86e-6, OPERATING_POINT_TOLERANCE) is not None


def test_checker_fails_on_an_empty_fresh_value():
    assert deviation_problem("gm", 150e-6, 0.0, OPERATING_POINT_TOLERANCE) is not None
    assert deviation_problem("gm", 150e-6, float("nan"), OPERATING_POINT_TOLERANCE) is not None


# ngspice runs

def clean_figures(deck, folder):
    log = ngspice(deck, folder)
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line) and not FIGURE.match(line)]
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)
    return figures_of(log)


def process_of(corner):
    return {name: (process, temperature) for name, process, temperature in CORNERS}[corner]


def junctions(width):
    return (f"ad={width * 0.29:.6g} as={width * 0.29:.6g} "
            f"pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g}")


LOOP_GAIN = 1e4


def device_bench(name, table, sized, vsb):
    """The sized device held at its current by a gate loop, with ac copies hanging from the
    loop's gate, and one more copy held at the looked-up gate voltage."""
    pfet = table.polarity == "pfet"
    sign = -1 if pfet else 1
    bulk = 1.8 if pfet else 0.0
    source = bulk + sign * vsb
    gate = source + sign * sized.vgs
    drain = source + sign * 0.9
    device = (f"{table.device} w={sized.width_um:.6g} l={sized.l_um:g} nf=1 {junctions(sized.width_um)}")
    lines = [f"vs_{name} s_{name} 0 {source:.6f}\nvb_{name} b_{name} 0 {bulk:.6f}\n"]

    # hold the drain current with the gate
    feed = f"sup_{name} d_{name}_loop" if not pfet else f"d_{name}_loop 0"
    lines.append(f"vsup_{name} sup_{name} 0 1.8\ni_{name} {feed} {sized.current:.6g}\n"
                 f"vt_{name} t_{name} 0 {drain:.6f}\n"
                 f"e_{name} g_{name} 0 d_{name}_loop t_{name} {LOOP_GAIN:g}\n"
                 f".nodeset v(g_{name})={gate:.6f}\n"
                 f"x_{name}_loop d_{name}_loop g_{name} s_{name} b_{name} {device}\n")

    # one copy per excited terminal, each gate through its own ammeter
    for copy in ("d", "s", "b"):
        tag = f"{name}_{copy}"
        lines.append(f"vg_{tag} g_{tag} g_{name} 0\n")
        nodes = {}
        for terminal, voltage in (("d", drain), ("s", source), ("b", bulk)):
            if terminal == copy:
                lines.append(f"v{terminal}_{tag} {terminal}_{tag} 0 dc {voltage:.6f} ac 1\n")
                nodes[terminal] = f"{terminal}_{tag}"
            elif terminal == "d":
                lines.append(f"vd_{tag} d_{tag} 0 {voltage:.6f}\n")
                nodes[terminal] = f"d_{tag}"
            else:
                nodes[terminal] = f"{terminal}_{name}"
        lines.append(f"x_{tag} {nodes['d']} g_{tag} {nodes['s']} {nodes['b']} {device}\n")

    # the same device at the looked-up gate voltage
    lines.append(f"vg_{name}_fixed g_{name}_fixed 0 {gate:.6f}\nvd_{name}_fixed d_{name}_fixed 0 {drain:.6f}\n"
                 f"x_{name}_fixed d_{name}_fixed g_{name}_fixed s_{name} b_{name} {device}\n")

    measures = [f"let {name}_vgs = {sign} * (v(g_{name}) - {source:.6f})\n"
                f'echo "{name}_vgs = $&{name}_vgs"\n']
    for copy in ("loop", "fixed"):
        for report in ("id", "gm", "gds"):
            vector = f"{name}_{copy}_{report}"
            measures.append(f"let {vector} = abs(@m.x_{name}_{copy}.m{table.device}[{report}])\n"
                            f'echo "{vector} = $&{vector}"\n')
    return lines, measures


def capacitance_measures(name):
    omega = 2 * math.pi * FREQUENCY
    measures = []
    for terminal in ("d", "s", "b"):
        # the ammeter carries the gate current out of the device
        measures.append(f"let {name}_cg{terminal} = imag(i(vg_{name}_{terminal})) / {omega:.10g}\n"
                        f'echo "{name}_cg{terminal} = $&{name}_cg{terminal}"\n')
    return measures


@pytest.fixture(scope="module")
def fresh_devices(tmp_path_factory):
    """Sizes from the committed tables and one ngspice run of the sized devices at tt."""
    folder = tmp_path_factory.mktemp("gmid_points")
    library = kit_library()
    tool("ngspice")
    sized = {}
    devices, operating, ac = [], [], []
    for name, path, corner, length, gm_id, vsb, current in POINTS:
        assert corner == "tt", "the comparison deck runs at tt only"
        table = GmidTable.load(path)
        sized[name] = table.size(corner, length, gm_id, current, vsb)
        print(f"{name}: {table.device} at {corner}, L = {length} um, gm/ID = {gm_id} S/A, "
              f"{table.bias_name} = {vsb} V, {current * 1e6:g} uA: W = {sized[name].width_um:.3f} um, "
              f"{table.gate_name} = {sized[name].vgs:.4f} V")
        assert 5.0 <= sized[name].width_um <= 7.0, \
            f"{name}: W = {sized[name].width_um:.3f} um leaves the kit's 5 um to 7 um bin"
        lines, measures = device_bench(name, table, sized[name], vsb)
        devices += lines
        operating += measures
        ac += capacitance_measures(name)
    process, temperature = process_of("tt")
    deck = folder / "points.sp"
    deck.write_text(f"* gm/ID table points against fresh runs\n.lib {library} {process}\n.temp {temperature}\n"
                    + "".join(devices) + ".control\nset num_threads=1\nop\n"
                    + "".join(operating) + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n" + "".join(ac)
                    + ".endc\n.end\n")
    return sized, clean_figures(deck, folder)


def compare(name, checks, figures):
    problems = []
    for label, looked_up, key, tolerance in checks:
        assert key in figures, f"the fresh run printed no {key}"
        print(f"{name} {label}: table {looked_up:.5g}, fresh run {figures[key]:.5g}, "
              f"{100 * (looked_up / figures[key] - 1):+.2f}%")
        problem = deviation_problem(label, looked_up, figures[key], tolerance)
        if problem:
            problems.append(problem)
    return problems


@pytest.mark.parametrize("name", [point[0] for point in POINTS])
def test_sized_device_matches_a_fresh_run_at_its_current(fresh_devices, name):
    sized, figures = fresh_devices
    device = sized[name]
    assert figures[f"{name}_loop_id"] == pytest.approx(device.current, rel=1e-3), \
        f"{name}: the gate loop did not hold the drain current"
    problems = compare(f"{name} at {device.current * 1e6:g} uA", [
        ("VGS", device.vgs, f"{name}_vgs", OPERATING_POINT_TOLERANCE),
        ("gm", device.gm, f"{name}_loop_gm", OPERATING_POINT_TOLERANCE),
        ("gds", device.gds, f"{name}_loop_gds", OPERATING_POINT_TOLERANCE),
        ("Cgd", device.cgd, f"{name}_cgd", CAPACITANCE_TOLERANCE),
        ("Cgs", device.cgs, f"{name}_cgs", CAPACITANCE_TOLERANCE),
        ("Cgb", device.cgb, f"{name}_cgb", CAPACITANCE_TOLERANCE)], figures)
    assert not problems, f"{name}: " + "; ".join(problems)


@pytest.mark.parametrize("name", [point[0] for point in POINTS])
def test_sized_device_matches_a_fresh_run_at_its_gate_voltage(fresh_devices, name):
    sized, figures = fresh_devices
    device = sized[name]
    problems = compare(f"{name} at {device.vgs:.4f} V", [
        ("ID", device.current, f"{name}_fixed_id", OPERATING_POINT_TOLERANCE),
        ("gm", device.gm, f"{name}_fixed_gm", OPERATING_POINT_TOLERANCE),
        ("gds", device.gds, f"{name}_fixed_gds", OPERATING_POINT_TOLERANCE)], figures)
    assert not problems, f"{name}: " + "; ".join(problems)


# Switch table against a fresh run

SWITCH_POINTS = [("sky130_fd_pr__nfet_01v8", "ss_cold"), ("sky130_fd_pr__pfet_01v8_lvt", "ss_cold")]


def test_switch_table_matches_a_fresh_run(tmp_path):
    library = kit_library()
    tool("ngspice")
    table = SwitchTable.load(SWITCH_TABLE)
    corner = SWITCH_POINTS[0][1]
    assert all(point_corner == corner for _, point_corner in SWITCH_POINTS)
    process, temperature = process_of(corner)

    # Pass 0.9 V with 4 mV across, and take the gate charge as the charge that the other three
    # terminals return over a faster ramp than the table's.
    lines = [f"* switch table points against a fresh run\n.lib {library} {process}\n.temp {temperature}\n"
             ".options reltol=1e-4 abstol=1e-15 chgtol=1e-20\n"]
    controls = ["op\n"]
    ac = []
    tran = []
    omega = 2 * math.pi * FREQUENCY
    for index, (model, _) in enumerate(SWITCH_POINTS):
        pfet = "pfet" in model
        on, off, body = (0.0, 1.8, 1.8) if pfet else (1.8, 0.0, 0.0)
        length = table.length_um(model)
        device = f"w=1 l={length:g} nf=1 {junctions(1.0)}"
        lines.append(f"vb{index} b{index} 0 {body}\n"
                     f"vr{index}a r{index}a 0 0.898\nvr{index}b r{index}b 0 0.902\nvr{index}g r{index}g 0 {on}\n"
                     f"xr{index} r{index}a r{index}g r{index}b b{index} {model} {device}\n"
                     f"vc{index}a c{index}a 0 dc 0.9 ac 1\nvc{index}b c{index}b 0 0.9\nvc{index}g c{index}g 0 {off}\n"
                     f"xc{index} c{index}a c{index}g c{index}b b{index} {model} {device}\n"
                     f"vq{index}a q{index}a 0 0.9\nvq{index}b q{index}b 0 0.9\nvq{index}body q{index}body 0 {body}\n"
                     f"vq{index}g q{index}g 0 pwl(0 {off} 2n {off} 7n {on} 9n {on})\n"
                     f"xq{index} q{index}a q{index}g q{index}b q{index}body {model} {device}\n")
        controls.append(f"let ron{index} = 0.004 / abs(i(vr{index}b))\necho \"ron{index} = $&ron{index}\"\n")
        ac.append(f"let coff{index} = -imag(i(vc{index}a)) / {omega:.10g}\necho \"coff{index} = $&coff{index}\"\n")
        for terminal in ("a", "b", "body"):
            tran.append(f"meas tran q{index}{terminal} integ i(vq{index}{terminal}) from=0 to=9n\n")
        tran.append(f"let charge{index} = abs(q{index}a + q{index}b + q{index}body)\n"
                    f"echo \"charge{index} = $&charge{index}\"\n")
    deck = tmp_path / "switch.sp"
    deck.write_text("".join(lines) + ".control\nset num_threads=1\n" + "".join(controls)
                    + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n" + "".join(ac)
                    + "tran 2p 9n 0 10p\n" + "".join(tran) + ".endc\n.end\n")
    figures = clean_figures(deck, tmp_path)

    problems = []
    for index, (model, point_corner) in enumerate(SWITCH_POINTS):
        checks = [("ron", table.ron_ohm_um(point_corner, model), f"ron{index}", RON_TOLERANCE),
                  ("off capacitance", table.off_cap_f_per_um(point_corner, model), f"coff{index}",
                   CAPACITANCE_TOLERANCE),
                  ("gate charge", table.charge_c_per_um(point_corner, model), f"charge{index}",
                   CAPACITANCE_TOLERANCE)]
        for label, tabled, key, tolerance in checks:
            assert key in figures, f"the fresh run printed no {key}"
            print(f"{model} at {point_corner}, W = 1 um, {label}: table {tabled:.5g}, fresh run {figures[key]:.5g}, "
                  f"{100 * (tabled / figures[key] - 1):+.2f}%")
            problem = deviation_problem(f"{model} {label}", tabled, figures[key], tolerance)
            if problem:
                problems.append(problem)
    assert not problems, "; ".join(problems)


# Committed tables

@pytest.mark.parametrize("path, polarity", [(NFET_TABLE, "nfet"), (PFET_TABLE, "pfet")])
def test_committed_gmid_table_loads(path, polarity):
    table = GmidTable.load(path)
    print(f"{path.name}: {table.device}, {len(table.curves)} curves, {path.stat().st_size / 1e3:.0f} kB")
    assert table.polarity == polarity and table.width_um == 5.0
    assert table.corners == CORNER_NAMES
    assert table.lengths == [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]
    assert table.body_biases == [0.0, 0.1, 0.2, 0.3, 0.4]
    assert all(len(curve.gate) == 65 for curve in table.curves.values())
    assert path.read_text().splitlines()[0].startswith("# generated by python3 -m karsum.gmid_sweep")
    assert path.stat().st_size < 1_000_000


def test_committed_switch_table_loads():
    table = SwitchTable.load(SWITCH_TABLE)
    assert table.corners == CORNER_NAMES
    assert table.models == sorted(["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                                   "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"])
    assert table.length_um("sky130_fd_pr__pfet_01v8_lvt") == 0.35
    assert SWITCH_TABLE.read_text().splitlines()[0].startswith("# generated by python3 -m karsum.gmid_sweep")


@pytest.mark.parametrize("path", [NFET_TABLE, PFET_TABLE], ids=["nfet", "pfet"])
def test_capacitances_add_up_to_a_positive_cgg(path):
    table = GmidTable.load(path)
    for key, curve in table.curves.items():
        cgg = curve.values[:, 4] + curve.values[:, 5] + curve.values[:, 6]
        assert (cgg > 0).all() and (curve.values[:, 4] > 0).all(), f"{path.name} {key}: Cgg or Cgs not above zero"


# Interpolation on the case table

def test_a_tabled_point_returns_its_row():
    table = GmidTable.load(case("gmid_valid"))
    point = table.point("tt", 1.0, 15.0, 0.0)
    print(point)
    assert point.vgs == pytest.approx(0.6)
    assert point.id_per_um == pytest.approx(1e-6)
    assert point.gm_per_um == pytest.approx(15e-6)
    assert point.gds_per_um == pytest.approx(0.02e-6)
    assert point.cgs_per_um == pytest.approx(4.2e-15)
    assert point.vdsat == pytest.approx(0.07)


def test_gm_id_is_interpolated_on_a_log_scale_along_vgs():
    table = GmidTable.load(case("gmid_valid"))
    point = table.point("tt", 1.0, 20.0, 0.0)
    fraction = math.log(25 / 20) / math.log(25 / 15)
    print(point, fraction)
    assert point.vgs == pytest.approx(0.5 + 0.1 * fraction)
    assert point.id_per_um == pytest.approx(0.1e-6 * 10 ** fraction)
    assert point.gm_id == pytest.approx(20.0)
    assert point.cgs_per_um == pytest.approx((2.4 + 1.8 * fraction) * 1e-15)
    assert point.gds_per_um == pytest.approx(0.002e-6 * 10 ** fraction)


def test_body_bias_is_interpolated_linearly():
    table = GmidTable.load(case("gmid_valid"))
    low, high = table.point("tt", 1.0, 15.0, 0.0), table.point("tt", 1.0, 15.0, 0.2)
    middle = table.point("tt", 1.0, 15.0, 0.05)
    assert middle.vgs == pytest.approx(0.75 * low.vgs + 0.25 * high.vgs)
    assert middle.id_per_um == pytest.approx(0.75 * low.id_per_um + 0.25 * high.id_per_um)
    assert middle.gm_id == pytest.approx(15.0)
    assert high.vgs > low.vgs


def test_at_vgs_returns_the_row_and_interpolates_between_rows():
    table = GmidTable.load(case("gmid_valid"))
    assert table.at_vgs("ss_cold", 1.0, 0.7, 0.2).gm_per_um == pytest.approx(16e-6)
    assert table.at_vgs("ss_cold", 1.0, 0.5, 0.0).id_per_um == pytest.approx(0.02e-6)
    between = table.at_vgs("tt", 1.0, 0.65, 0.0)
    assert between.id_per_um == pytest.approx(math.sqrt(5) * 1e-6)
    assert between.cgd_per_um == pytest.approx(0.25e-15)


def test_size_scales_by_width():
    table = GmidTable.load(case("gmid_valid"))
    device = table.size("tt", 1.0, 15.0, 10e-6, 0.0)
    print(device)
    assert device.width_um == pytest.approx(10.0)
    assert device.gm == pytest.approx(150e-6)
    assert device.gds == pytest.approx(0.2e-6)
    assert device.cgs == pytest.approx(42e-15)
    assert device.gm_id == pytest.approx(15.0)
    assert device.vgs == pytest.approx(0.6)


# Lookup errors

@pytest.mark.parametrize("call, message", [
    (lambda table: table.point("nokit_corner", 1.0, 15.0), r"corner 'nokit_corner' is not tabled, the table has ss_cold, tt"),
    (lambda table: table.point("tt", 0.35, 15.0), r"L = 0.35 um is not tabled, the table has 1 um"),
    (lambda table: table.point("tt", 1.0, 15.0, 0.25), r"VSB = 0.25 V is outside the tabled range 0 V to 0.2 V"),
    (lambda table: table.point("tt", 1.0, 15.0, -0.05), r"VSB = -0.05 V is outside the tabled range"),
    (lambda table: table.point("tt", 1.0, 26.0), r"VSB = 0 V: gm/ID = 26 S/A is outside the range reached, 8 to 25"),
    (lambda table: table.point("tt", 1.0, 7.9), r"gm/ID = 7.9 S/A is outside the range reached"),
    (lambda table: table.point("tt", 1.0, 26.0, 0.1), r"VSB = 0 V \(tabled next to the asked 0.1 V\): gm/ID = 26 S/A is outside"),
    (lambda table: table.at_vgs("tt", 1.0, 0.45), r"VGS = 0.45 V is outside the tabled range 0.5 V to 0.7 V"),
    (lambda table: table.point("tt", 1.0, float("nan")), r"gm/ID must be finite"),
    (lambda table: table.size("tt", 1.0, 15.0, 0.0), r"current must be above zero"),
], ids=["corner", "length", "vsb_above", "vsb_below", "gm_id_above", "gm_id_below", "gm_id_between_vsb",
        "vgs", "gm_id_nan", "current"])
def test_lookup_outside_the_table_fails(call, message):
    table = GmidTable.load(case("gmid_valid"))
    with pytest.raises(GmidTableError, match=message) as caught:
        call(table)
    print(caught.value)


def test_pfet_hump_limits_the_range():
    table = GmidTable.load(PFET_TABLE)
    low, high = table.gm_id_range("tt", 2.0, 0.0)
    print(f"pfet_01v8 at tt, L = 2 um, VBS = 0 V: gm/ID from {low:.3g} to {high:.3g} S/A")
    with pytest.raises(GmidTableError, match=r"does not fall monotonically below VSG") as caught:
        table.point("tt", 2.0, high + 1.0)
    print(caught.value)
    assert table.point("tt", 2.0, high - 0.5).gm_id == pytest.approx(high - 0.5)


def test_committed_nfet_refuses_an_unknown_corner():
    with pytest.raises(GmidTableError, match=r"corner 'nokit_corner' is not tabled, the table has ff_cold"):
        GmidTable.load(NFET_TABLE).point("nokit_corner", 1.0, 15.0)


# Garbled and missing tables

@pytest.mark.parametrize("name, message", [
    ("gmid_garbled_text", r"line 5: gm_us_per_um must be a number, got 'fifteen'"),
    ("gmid_garbled_short", r"line 8: expected 13 fields, got 12"),
    ("gmid_garbled_nan", r"line 6: gds_us_per_um must be finite, got 'nan'"),
    ("gmid_garbled_inf", r"line 11: cgs_ff_per_um must be finite, got 'inf'"),
    ("gmid_garbled_negative", r"line 10: id_ua_per_um must be above zero"),
    ("gmid_duplicate", r"line 9: corner tt, L = 1 um, VSB = 0 V, VGS = 0.6 V is given twice \(first on line 5\)"),
    ("gmid_incomplete", r"incomplete grid, no row for corner ss_cold, L = 1 um, VSB = 0.2 V, VGS = 0.6 V"),
    ("gmid_swapped_header", r"line 3: header must be corner,l_um,vsb_v,vgs_v,id_ua_per_um,gm_us_per_um"),
    ("gmid_no_device", r"expected one comment line naming the device"),
    ("gmid_wrong_polarity", r"the header has nfet columns, but the table names sky130_fd_pr__pfet_01v8"),
    ("gmid_no_rows", r"the gm/ID table has a header but no rows"),
])
def test_garbled_gmid_table_fails(name, message):
    with pytest.raises(GmidTableError, match=message) as caught:
        GmidTable.load(case(name))
    print(caught.value)
    assert str(case(name)) in str(caught.value)


def test_valid_gmid_case_loads():
    table = GmidTable.load(case("gmid_valid"))
    assert table.corners == ["ss_cold", "tt"] and table.lengths == [1.0] and table.body_biases == [0.0, 0.2]


def test_missing_gmid_table_fails(tmp_path):
    missing = tmp_path / "gmid_missing.csv"
    with pytest.raises(GmidTableError, match="cannot read the gm/ID table") as caught:
        GmidTable.load(missing)
    print(caught.value)
    assert str(missing) in str(caught.value)


@pytest.mark.parametrize("name, message", [
    ("switch_garbled_text", r"line 4: ron_ohm_um must be a number, got '16 kohm'"),
    ("switch_garbled_short", r"line 5: expected 6 fields, got 5"),
    ("switch_garbled_nan", r"line 6: gate_charge_fc_per_um must be finite, got 'nan'"),
    ("switch_duplicate", r"line 7: sky130_fd_pr__nfet_01v8 at tt is given twice"),
    ("switch_incomplete", r"incomplete grid, no row for sky130_fd_pr__pfet_01v8_lvt at ss_cold"),
    ("switch_length_mismatch", r"line 5: sky130_fd_pr__nfet_01v8 is at L = 0.25 um here and 0.15 um elsewhere"),
])
def test_garbled_switch_table_fails(name, message):
    with pytest.raises(SwitchTableError, match=message) as caught:
        SwitchTable.load(case(name))
    print(caught.value)


def test_missing_switch_table_fails(tmp_path):
    missing = tmp_path / "switch_missing.csv"
    with pytest.raises(SwitchTableError, match="cannot read the switch table"):
        SwitchTable.load(missing)


# Switch table worst corners

@pytest.mark.parametrize("quantity, model, pick, corner, value", [
    ("ron_ohm_um", "sky130_fd_pr__nfet_01v8", max, "ss_cold", 56000),
    ("ron_ohm_um", "sky130_fd_pr__nfet_01v8", min, "tt", 13000),
    ("ron_ohm_um", "sky130_fd_pr__pfet_01v8_lvt", max, "tt", 16000),
    ("ron_ohm_um", "sky130_fd_pr__pfet_01v8_lvt", min, "ss_cold", 15000),
    ("off_cap_f_per_um", "sky130_fd_pr__nfet_01v8", max, "ss_cold", 0.77e-15),
    ("charge_c_per_um", "sky130_fd_pr__pfet_01v8_lvt", max, "tt", 1.8e-15),
    ("charge_c_per_um", "sky130_fd_pr__pfet_01v8_lvt", min, "ss_cold", 1.3e-15),
])
def test_switch_worst_picks_the_corner(quantity, model, pick, corner, value):
    found = SwitchTable.load(case("switch_valid")).worst(quantity, model, pick=pick)
    print(f"{pick.__name__} {model} {quantity}: {found}")
    assert found[0] == corner and found[1] == pytest.approx(value)


def test_switch_lookup_outside_the_table_fails():
    table = SwitchTable.load(case("switch_valid"))
    with pytest.raises(SwitchTableError, match=r"corner 'nokit_corner' is not tabled, the table has ss_cold, tt"):
        table.ron_ohm_um("nokit_corner", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(SwitchTableError, match=r"model 'nokit_switch' is not tabled"):
        table.worst("ron_ohm_um", "nokit_switch")
    with pytest.raises(SwitchTableError, match=r"quantity must be one of"):
        table.worst("ron", "sky130_fd_pr__nfet_01v8")


# Generator output reading

READ_CASES = [
    ("missing", "op 0 1 2\n", r"op values missing for \['1'\]"),
    ("extra", "op 0 1 2\nop 1 1 2\nop 2 1 2\n", r"unexpected for \['2'\]"),
    ("twice", "op 0 1 2\nop 0 1 2\nop 1 1 2\n", r"op 0 is printed twice"),
    ("text", "op 0 1 2\nop 1 one 2\n", r"op 1 holds a value that is not a number"),
    ("nan", "op 0 1 2\nop 1 nan 2\n", r"op 1 holds a value that is not finite"),
    ("short", "op 0 1 2\nop 1 1\n", r"unparsed line 'op 1 1'"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in READ_CASES],
                         ids=[case[0] for case in READ_CASES])
def test_sweep_reader_refuses_a_bad_log(text, message):
    with pytest.raises(gmid_sweep.SweepError, match=message) as caught:
        gmid_sweep.read_values(text, "op", 2, ["0", "1"], "test log")
    print(caught.value)


def test_sweep_reader_takes_a_complete_log():
    found = gmid_sweep.read_values("noise\nop 0 1 2\nop 1 3e-6 -4\n", "op", 2, ["0", "1"], "test log")
    assert found == {"0": [1.0, 2.0], "1": [3e-6, -4.0]}


def test_generator_stops_on_a_failed_ngspice(tmp_path):
    tool("ngspice")
    with pytest.raises(gmid_sweep.SweepError, match="ngspice") as caught:
        gmid_sweep.ngspice("* broken deck\nx1 a b c d nokit_device\n.control\nop\n.endc\n.end\n",
                           tmp_path, "broken.sp")
    print(caught.value)


def test_generator_writes_no_table_when_a_run_fails(tmp_path, monkeypatch):
    def failed(corner):
        raise gmid_sweep.SweepError(f"switch devices at {corner[0]}: ron values missing")

    monkeypatch.setattr(gmid_sweep, "run_sweep", lambda job: [])
    monkeypatch.setattr(gmid_sweep, "run_switches", failed)
    with pytest.raises(gmid_sweep.SweepError, match="ron values missing"):
        gmid_sweep.main(["--out", str(tmp_path), "--jobs", "2"])
    assert list(tmp_path.iterdir()) == []
