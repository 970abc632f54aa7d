"""Small-signal model of the two-stage summing amplifier."""

import math
from dataclasses import dataclass

import numpy as np

from .errors import KarsumError

# Node order of the nodal equations
D1, O1, CZ, OUT, FGM = range(5)


@dataclass(frozen=True)
class StageValues:
    """Conductances in S, capacitances in F and resistances in ohm of one corner."""
    gm1: float
    gds1: float
    gm3: float
    gds3: float
    c_d1: float
    c_o1: float
    gm6: float
    gds_out: float
    cgd6: float
    c_out: float
    cc: float
    rz: float
    cf: float
    c_fgm: float
    r_switch: float
    c_cz: float = 0.0


def _admittance(values, frequency, mode):
    s = 2j * math.pi * frequency
    size = 5 if mode else 4
    matrix = np.zeros((size, size), dtype=complex)

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    # mirror node: diode load and both drains
    branch(D1, None, values.gm3 + values.gds1 + values.gds3 + s * values.c_d1)

    # first-stage output: mirror output and the nulling resistor in series with Cc
    matrix[O1, D1] += values.gm3
    branch(O1, None, values.gds1 + values.gds3 + s * values.c_o1)
    branch(O1, CZ, 1 / values.rz)
    branch(CZ, None, s * values.c_cz)
    branch(CZ, OUT, s * values.cc)
    branch(O1, OUT, s * values.cgd6)

    # second stage and its load
    matrix[OUT, O1] += values.gm6
    branch(OUT, None, values.gds_out + s * values.c_out)

    # feedback network onto the inverting gate, whose own load is in c_fgm
    if mode:
        feedback = s * values.cf + (1 / values.r_switch if mode == "reset" else 0)
        branch(OUT, FGM, feedback)
        branch(FGM, None, s * values.c_fgm)
    return matrix


def _gate_drive(values, size):
    # the pair splits a unit gate step evenly, since the tail holds the sum of its currents
    drive = np.zeros(size, dtype=complex)
    drive[D1] = -values.gm1 / 2
    drive[O1] = values.gm1 / 2
    return drive


def loop_gain(values, frequency, mode):
    """Return ratio of the loop broken at the inverting input's gate (reset or evaluation)."""
    if mode not in ("reset", "evaluation"):
        raise KarsumError(f"mode must be 'reset' or 'evaluation', got {mode!r}")
    matrix = _admittance(values, frequency, mode)
    voltages = np.linalg.solve(matrix, _gate_drive(values, 5))
    return -voltages[FGM]


def open_loop_gain(values, frequency):
    """Output over differential input with the load capacitance alone on the output."""
    matrix = _admittance(values, frequency, None)
    voltages = np.linalg.solve(matrix, _gate_drive(values, 4))
    return -voltages[OUT]


def _crossing(function, low=1e3, high=1e11, points=400):
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    magnitudes = np.array([abs(function(frequency)) for frequency in frequencies])
    above = np.nonzero(magnitudes >= 1)[0]
    if len(above) == 0 or above[-1] == len(frequencies) - 1 or magnitudes[0] < 1:
        raise KarsumError("the gain does not cross unity between 1 kHz and 100 GHz")

    # refine the last crossing on a log scale
    lower, upper = math.log10(frequencies[above[-1]]), math.log10(frequencies[above[-1] + 1])
    for _ in range(60):
        middle = (lower + upper) / 2
        if abs(function(10 ** middle)) >= 1:
            lower = middle
        else:
            upper = middle
    return 10 ** ((lower + upper) / 2)


def phase_margin(values, mode):
    """Unity-gain frequency in Hz and phase margin in degrees of the loop."""
    frequency = _crossing(lambda f: loop_gain(values, f, mode))
    gain = loop_gain(values, frequency, mode)
    margin = 180 + math.degrees(np.angle(gain))
    return frequency, (margin + 180) % 360 - 180


def gain_bandwidth(values):
    return _crossing(lambda f: open_loop_gain(values, f))


def dc_gain_db(values):
    return 20 * math.log10(abs(open_loop_gain(values, 1.0)))
