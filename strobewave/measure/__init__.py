# ==============================================================================
# __init__.py      Measurement of run results
# ==============================================================================

import numpy

from .. import deck as decks
from ..plan import RAMP


class MeasureError(Exception):
    pass


def ecsm_levels(header):
    """Fractions of the supply at which output crossings are taken."""
    levels = set()
    for wave in header.waveforms.values():
        levels.update(float(v) for v in wave.voltages[1:-1])
    for key in ("output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        levels.add(header.fraction(key))
    return sorted(levels)


def dut_line(cell, name="xdut"):
    return f"{name} {' '.join(cell.ports)} {cell.kit_cell}"


def sources(cell):
    return "\n".join(f"v{pin} {pin} 0 pwl(0 0 1e-12 0)" for pin in cell.inputs())


def alters(stimulus, header):
    vdd = header.vdd
    lines = []
    for pin, level in stimulus.initial.items():
        vector = decks.pwl(stimulus.edges.get(pin, []), vdd, level, header)
        lines.append(f"alter @v{pin}[pwl] = {vector}")
    return "\n".join(lines)


# Newton current tolerance of every run, in amperes. At ngspice's default of
# 1 pA the solver noise of SDFHx1 cuts the time step to about 1 ps, so a setup
# deck took 3.26 s where it takes 1.27 s at 10 pA with its clock-to-output equal
# to 0.1 fs, and a leakage hold took hours. At 10 pA DFFHQNx1's leakage at tt
# moved by at most 1.7 % (!CLK & !D & QN, 169.4 pW to 166.6 pW).
ABSTOL = 1e-11


def common_fields(cell, header, netlist, modelcard):
    return {
        "MODELCARD": modelcard,
        "NETLIST": netlist,
        "TEMP": decks.si(header.temperature),
        "VDD": decks.si(header.vdd),
        "RAMP": decks.si(RAMP),
        "ABSTOL": decks.si(ABSTOL),
        "SOURCES": sources(cell),
        "DUT": dut_line(cell),
    }


def check_moves(name, values, swept):
    """A sweep whose points all agree has not moved with its swept value."""
    if len(set(swept)) > 1 and len(values) > 1 and numpy.ptp(numpy.array(values, dtype=float)) == 0:
        raise MeasureError(f"{name}: every point returned {values[0]!r} although the swept "
                           f"value changed; the sweep did not take effect")


def close(value, want, tolerance, what):
    if abs(value - want) > tolerance:
        raise MeasureError(f"{what}: {value:.6g} where {want:.6g} was scheduled")
