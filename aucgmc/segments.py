import math

from aucgmc import render

MODEL = "sky130_fd_pr__res_xhigh_po_0p69"
WIDTH_UM = 0.69
LENGTH_UM = 17.415  # one segment is 54.93 kOhm at tt
LENGTH_FIXED_UM = 0.0592  # l - leff in the res_xhigh_po model card

# MODEL CARD
# Sheet resistance of the body per resistor corner, with corner_factor = 1 as every corner of the
# kit sets it.
SHEET_OHMS = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_SCALE = {"nom": 1.0, "high": 1.125, "low": 0.875}
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
TNOM_C = 25.0

CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAP_SIDE_MIN_UM = 2.0
CAP_SIDE_MAX_UM = 30.0  # the PDK's Magic device limits for cap_mim_m3_1
CAP_AREA_F_PER_UM2 = {"nom": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
CAP_GROWTH_UM = {"nom": 0.15, "high": 0.245, "low": 0.055}  # sw_cap_mim_dw, added to W and to L

# MIM UNIT
# Ch and C use the same 1 pF unit, so their ratio is a count.
CAP_UNIT_UM = 22.21


class ParameterError(ValueError):
    pass


def _sheet(res: str) -> float:
    if res not in SHEET_OHMS:
        raise ValueError(f"unknown resistor corner {res!r}; expected one of {', '.join(SHEET_OHMS)}")
    return SHEET_OHMS[res]


def body_factor(temp_c: float, res: str) -> float:
    """Body resistance at temp_c over its value at 25 C, from the model card's tc1 and tc2."""
    tc1 = -1.47e-3 - 5e-7 * _sheet(res)
    delta = temp_c - TNOM_C
    return 1 + tc1 * delta + BODY_TC2 * delta ** 2


def segment_ohms(temp_c: float, res: str = "nom", length_um: float = LENGTH_UM, body_tc: bool = True) -> float:
    """Small-signal resistance of one segment from the model card, both heads and the body.

    With body_tc False the body stays at its 25 C value, as ngspice-45 simulates it.
    """
    sheet = _sheet(res)
    width = WIDTH_UM - 0.056
    delta = temp_c - TNOM_C
    body = sheet * (length_um - LENGTH_FIXED_UM) / width
    if body_tc:
        body *= body_factor(temp_c, res)
    head = 188.2 / (width + 1.41) * HEAD_SCALE[res] * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)
    return body + 2 * head


def _positive(where: str, key: str, value, least: float = 0.0) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= least:
        raise ParameterError(f"{where}: {key} = {value!r} must be a number above {least:g}")


def _count(where: str, key: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(f"{where}: {key} = {value!r} must be a whole number of at least 1")


def head_length_um(res: str = "nom") -> float:
    """Body length with the resistance of the two heads of one segment."""
    width = WIDTH_UM - 0.056
    return 2 * 188.2 / (width + 1.41) * HEAD_SCALE[res] * width / _sheet(res)


def merged_body_um(count: int, length_um: float = LENGTH_UM) -> float:
    """Body length of one device with the nominal resistance of count segments in series."""
    return count * (length_um - LENGTH_FIXED_UM) + (count - 1) * head_length_um()


def string_netlist(name: str, count: int, length_um: float = LENGTH_UM, merged: bool = False) -> str:
    """count segments in series; merged, one device of their summed resistance stands for them.

    A merged string simulates about count times faster. Its body carries the voltage coefficient at the
    field of the whole string, which is the same field as each segment's, and its substrate coefficient at
    the voltage of its low end instead of each segment's own.
    """
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"resistor string: name {name!r} is not a cell name")
    _count(name, "count", count)
    _positive(name, "length_um", length_um, least=LENGTH_FIXED_UM)
    return render.render("unit/segments.sp.j2", name=name, count=count, length_um=length_um,
                         length_fixed_um=LENGTH_FIXED_UM, model=MODEL, merged=merged,
                         body_um=merged_body_um(count, length_um))


def mim_capacitance(units: int, width_um: float, length_um: float, cap: str = "nom") -> float:
    """Capacitance of a MIM array from the model card, C = Ca (W + dw) (L + dw) per unit."""
    if cap not in CAP_AREA_F_PER_UM2:
        raise ValueError(f"unknown capacitor corner {cap!r}; expected one of {', '.join(CAP_AREA_F_PER_UM2)}")
    growth = CAP_GROWTH_UM[cap]
    return units * CAP_AREA_F_PER_UM2[cap] * (width_um + growth) * (length_um + growth)


def mim_netlist(name: str, units: int, width_um: float = CAP_UNIT_UM, length_um: float = CAP_UNIT_UM) -> str:
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"MIM array: name {name!r} is not a cell name")
    _count(name, "units", units)
    for key, value in (("width_um", width_um), ("length_um", length_um)):
        _positive(name, key, value)
        if not CAP_SIDE_MIN_UM <= value <= CAP_SIDE_MAX_UM:
            raise ParameterError(f"{name}: {key} = {value} is outside the {CAP_SIDE_MIN_UM:g} to "
                                 f"{CAP_SIDE_MAX_UM:g} um allowed for cap_mim_m3_1")
    return render.render("unit/mim.sp.j2", name=name, units=units, width_um=width_um, length_um=length_um,
                         model=CAP_MODEL)
